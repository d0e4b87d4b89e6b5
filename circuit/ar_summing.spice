* angle-rail summing circuit: folded cascode mirrors, floating source, class-AB control

.subckt ar_summing vdd vss nd1 nd2 pd1 pd2 gp gn bn bp_tail bp_casc bn_casc rdy rdyb

* PMOS mirror M11 M12, gates on the floating source's top
* 54 um2 each against offset; they carry the floating current plus an N input device.
XM11 nd1 fa vdd vdd sg13_hv_pmos w=18u l=3u ng=2
XM12 nd2 fa vdd vdd sg13_hv_pmos w=18u l=3u ng=2
XM13 fa bp_casc nd1 vdd sg13_hv_pmos w=10u l=1u
XM14 gp bp_casc nd2 vdd sg13_hv_pmos w=10u l=1u

* NMOS mirror M15 M16, gates on the floating source's bottom
* 84 um2 each; NMOS mismatch is worse per area.
XM15 pd1 fb vss vss sg13_hv_nmos w=14u l=6u ng=2
XM16 pd2 fb vss vss sg13_hv_nmos w=14u l=6u ng=2
XM17 fb bn_casc pd1 vss sg13_hv_nmos w=5u l=1u
XM18 gn bn_casc pd2 vss sg13_hv_nmos w=5u l=1u

* floating current source M27 M28, 1.5 uA each
XM27 fb vfp fa vdd sg13_hv_pmos w=4u l=1u
XM28 fa vfn fb vss sg13_hv_nmos w=2u l=1u

* floating class-AB control M19 M20, 1.5 uA each
XM20 gn vcp gp vdd sg13_hv_pmos w=4u l=1u
XM19 x19 vcn gn vss sg13_hv_nmos w=2u l=1u
* M19 alone would stand the whole 2.4 V from gp to gn at 3.6 V. Its impact-ionization
* current then follows the gp-gn common mode faster than the cascodes' output
* conductance, and the DC loop gain turns negative at the fast corners. The cascode
* keeps M19 near 0.7 V.
XM19C gp vcc x19 vss sg13_hv_nmos w=2u l=1u

* stack M21 M22 for M20
* M21 is four of the output's 28 fingers. M20 runs below the stack's 1.5 uA, which
* puts M25 at 14 uA rather than 10.5 uA.
XM21 s21 s21 vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4
XM22 vcp vcp s21 vdd sg13_hv_pmos w=4u l=1u
XMS1 vcp bn vss vss sg13_hv_nmos w=6u l=4u

* stack M23 M24 for M19
XM23 s23 s23 vss vss sg13_hv_nmos w=6u l=0.5u ng=4
XM24 vcn vcn s23 vss sg13_hv_nmos w=2u l=1u
XM24C vcc vcc vcn vss sg13_hv_nmos w=2u l=1u
XMS2 vcc bp_tail vdd vdd sg13_hv_pmos w=24u l=4u ng=3

* class-AB control off in power-down and until the bias is back
* gp and gn are clamped, so M19, M19C and M20 get their gates clamped too: a stack left to
* decay would hold M20 a threshold on for milliseconds when cold, and M20 driven by MS1
* against the gp and gn clamps after a wake would charge the gates for a kick at release.
XMPCP vcp rdy vdd vdd sg13_hv_pmos w=1u l=1u
XMPCN vcn rdyb vss vss sg13_hv_nmos w=1u l=1u
XMPCC vcc rdyb vss vss sg13_hv_nmos w=1u l=1u

* floating-source stacks, built like the class-AB stacks
* MF1 and MF3 copy M11 and M15 at their quiescent density of 4 uA, scaled to 1.5 uA.
XMF1 sf1 sf1 vdd vdd sg13_hv_pmos w=6.75u l=3u
XMF2 vfp vfp sf1 vdd sg13_hv_pmos w=4u l=1u
XMS3 vfp bn vss vss sg13_hv_nmos w=6u l=4u
XMF3 sf3 sf3 vss vss sg13_hv_nmos w=5.25u l=6u
XMF4 vfn vfn sf3 vss sg13_hv_nmos w=2u l=1u
XMS4 vfn bp_tail vdd vdd sg13_hv_pmos w=24u l=4u ng=3

* start-up
* MSU1 bridges the floating source while its bottom mirror is dark; MSU2 senses the
* mirror and the series pull-up keeps the branch under 10 nA once it lets go.
XMSU1 fa su fb vss sg13_hv_nmos w=1u l=1u
XMSU2 su fb vss vss sg13_hv_nmos w=2u l=6u
XMSU3A su bp_tail sux vdd sg13_hv_pmos w=0.3u l=10u
XMSU3B sux bp_tail vdd vdd sg13_hv_pmos w=0.3u l=10u

.ends ar_summing
