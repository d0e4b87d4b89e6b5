* angle-rail bias: ibias mirrors, cascode biases, current-switch references

.subckt ar_bias vdd vss ibias bp_tail vref_hi vref_lo bp_casc bn_casc

* ibias diode
* Same W and L as the N tail, so its copies need no ratio.
XMB1 ibias ibias vss vss sg13_hv_nmos w=8u l=4u

* PMOS tail reference
XMB2 bp_tail ibias vss vss sg13_hv_nmos w=8u l=4u
XMB3 bp_tail bp_tail vdd vdd sg13_hv_pmos w=32u l=4u ng=4

* PMOS cascode bias, M13 M14
* A diode a fifth as wide as the cascode puts the folding nodes about 0.3 V below vdd.
XMB4 bp_casc ibias vss vss sg13_hv_nmos w=4u l=4u
XMB5 bp_casc bp_casc vdd vdd sg13_hv_pmos w=1u l=3.3u

* NMOS cascode bias, M17 M18
XMB6 bn_casc bp_tail vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMB7 bn_casc bn_casc vss vss sg13_hv_nmos w=1u l=8u

* vref_lo: switch replica on tail replica, plus 0.1 V
* The tail replica is a quarter wider than the tail, so at the full It it sits just
* inside triode and marks the tail's saturation edge; the rppd adds the 0.1 V margin.
XMB8 vref_lo bp_tail vdd vdd sg13_hv_pmos w=32u l=4u ng=4
XMRL1 vref_lo vref_lo rl2 vss sg13_hv_nmos w=5u l=8u
XMRL2 vref_lo vref_lo rl2 vss sg13_hv_nmos w=5u l=8u
XMRL3 vref_lo vref_lo rl2 vss sg13_hv_nmos w=5u l=8u
XMRL4 vref_lo vref_lo rl2 vss sg13_hv_nmos w=5u l=8u
XRL rl2 rl1 vss rppd w=0.5u l=96u
XMRLT rl1 ibias vss vss sg13_hv_nmos w=10u l=4u

* vref_hi: mirror image below vdd
XMB9 vref_hi ibias vss vss sg13_hv_nmos w=8u l=4u
XMRH1 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XMRH2 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XMRH3 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XMRH4 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XRH rh1 rh2 vss rppd w=0.5u l=96u
XMRHT rh1 bp_tail vdd vdd sg13_hv_pmos w=40u l=4u ng=5

.ends ar_bias
