* angle-rail bias: ibias mirrors, cascode biases, current-switch references, power-down

.subckt ar_bias vdd vss ibias bp_tail vref_hi vref_lo bp_casc bn_casc bn pd pdb pdbt rdy rdyb tp

* ibias diode
* Same W and L as the N tail, so its copies need no ratio. It stays on its pin in power-down,
* so the bench's source keeps its compliance; the copies take their gates from bn.
XMB1 ibias ibias vss vss sg13_hv_nmos w=8u l=4u

* power-down control
* pdb serves the buffer's clamps and pdbt, its copy, the trim DAC's. Small long devices:
* they drive gates only.
XMPI1N pdb pd vss vss sg13_hv_nmos w=1u l=1u
XMPI1P pdb pd vdd vdd sg13_hv_pmos w=1u l=1u
XMPI2N pdbt pd vss vss sg13_hv_nmos w=1u l=1u
XMPI2P pdbt pd vdd vdd sg13_hv_pmos w=1u l=1u

* antenna protection: the drain of an off NMOS, a diffusion that the antenna rules count
* The kit's dantenna stops ngspice with 'timestep too small' at the end of a falling edge
* on its pin, even in a deck of its own, and its dpantenna did so once in a wake run.
XMAPD pd vss vss vss sg13_hv_nmos w=1u l=1u

* bn: the diode's gate line behind a pass device, pulled to vss in power-down
* The pass device carries only the gates' charge; about 1 pF of gate comes back in 0.5 us.
XMPASS bn pdb ibias vss sg13_hv_nmos w=1u l=1u
XMPBN bn pd vss vss sg13_hv_nmos w=1u l=1u

* PMOS gate lines to vdd and the NMOS cascode bias to vss in power-down, so no stack whose
* feed is cut is left to decay slowly
XMPBP bp_tail pdb vdd vdd sg13_hv_pmos w=1u l=1u
XMPBC bp_casc pdb vdd vdd sg13_hv_pmos w=1u l=1u
XMPNC bn_casc pd vss vss sg13_hv_nmos w=1u l=1u

* bias ready, for the output clamps
* The output stays clamped off after a wake until bp_tail carries about half its current,
* so the class-AB control, the cascodes and the tails are back before the output stage
* may conduct. Released at once, the gates came up before the stacks and pulled out
* 80 to 100 mV toward vss. A quarter-size copy of the tail reference against an eighth of
* the ibias diode puts rdet within millivolts of vdd when running.
XMRDP rdet bp_tail vdd vdd sg13_hv_pmos w=8u l=4u
XMRDN rdet bn vss vss sg13_hv_nmos w=1u l=4u
XMRDC rdet pd vss vss sg13_hv_nmos w=1u l=1u
* Two inverters give rdyb and rdy from one trip, so every clamp lets go on the same edge.
* With the PMOS clamps on the slow detector node itself, vcn and gn were freed first and
* M19 pulled gn up from the still-clamped gp: out dipped 106 mV on an upward wake at
* ff_cold; from one edge the wake bench at ff_cold prints 31 mV (Design failures, "Output
* dip when the clamps let go").
XMRDIN rdyb rdet vss vss sg13_hv_nmos w=1u l=1u
XMRDIP rdyb rdet vdd vdd sg13_hv_pmos w=1u l=1u
XMRD2N rdy rdyb vss vss sg13_hv_nmos w=1u l=1u
XMRD2P rdy rdyb vdd vdd sg13_hv_pmos w=1u l=1u

* PMOS tail reference
XMB2 bp_tail bn vss vss sg13_hv_nmos w=8u l=4u
XMB3 bp_tail bp_tail vdd vdd sg13_hv_pmos w=32u l=4u ng=4

* PMOS cascode bias, M13 M14
* A diode a fifth as wide as the cascode puts the folding nodes about 0.3 V below vdd.
XMB4 bp_casc bn vss vss sg13_hv_nmos w=4u l=4u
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
XMRLT rl1 bn vss vss sg13_hv_nmos w=10u l=4u

* vref_hi: mirror image below vdd
* MB9 takes its current from bp_tail through a quarter-size copy, so the replica never sinks
* before its source MRHT conducts on a wake. Fed from bn, it pulled vref_hi 2 V down in the
* half microsecond between the two lines' returns, and M5 took tp below vss. At 7.3u MB9
* sinks what it did from bn, and vref_hi stays within 7 mV of its old level at tt, ss_hot
* and ff_hot (schematic); at 8u it sat 30 to 40 mV lower and the upper handover moved with it.
XMB9P b9 bp_tail vdd vdd sg13_hv_pmos w=8u l=4u
XMB9D b9 b9 vss vss sg13_hv_nmos w=2u l=4u
XMB9 vref_hi b9 vss vss sg13_hv_nmos w=7.3u l=4u
XMRH1 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XMRH2 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XMRH3 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XMRH4 vref_hi vref_hi rh2 rh2 sg13_hv_pmos w=8u l=6.5u
XRH rh1 rh2 vss rppd w=0.5u l=96u
XMRHT rh1 bp_tail vdd vdd sg13_hv_pmos w=40u l=4u ng=5

* vref_hi onto tp until the bias is back, which holds M5 off without moving tp
* Left floating, vref_hi followed tp down through M5's 1 pF of gate, and out moved 6 to
* 18 mV at entry near vdd; clamped to vdd, it lifted tp and out moved 9 to 12 mV the
* other way (Design failures, "Output step at power-down entry").
XMCRH vref_hi rdy tp vdd sg13_hv_pmos w=1u l=1u

.ends ar_bias
