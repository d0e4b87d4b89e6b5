* angle-rail input stage: complementary pairs with 1:3 current switches

.subckt ar_input vdd vss inp inm nd1 nd2 pd1 pd2 bn bp_tail vref_hi vref_lo tp

* NMOS pair M3 M4
* Two 5/8 devices in series give 80 um2 at W/L 0.31, gm/Id near 9 at 1 uA and tt.
XM3A nd2 inp m3x vss sg13_hv_nmos w=5u l=8u
XM3B m3x inp tn vss sg13_hv_nmos w=5u l=8u
XM4A nd1 inm m4x vss sg13_hv_nmos w=5u l=8u
XM4B m4x inm tn vss sg13_hv_nmos w=5u l=8u

* PMOS pair M1 M2, own well at the tail
* 52 um2 at W/L 1.23 matches the NMOS pair's gm at 1 uA.
XM1 pd2 inp tp tp sg13_hv_pmos w=8u l=6.5u
XM2 pd1 inm tp tp sg13_hv_pmos w=8u l=6.5u

* tails
* Single long devices: Vdsat under 0.15 V leaves room for a switched tail node.
XMTN tn bn vss vss sg13_hv_nmos w=8u l=4u
XMTP tp bp_tail vdd vdd sg13_hv_pmos w=32u l=4u ng=4

* M8 switch, four NMOS input units
XM8A swl vref_lo tn vss sg13_hv_nmos w=5u l=8u
XM8B swl vref_lo tn vss sg13_hv_nmos w=5u l=8u
XM8C swl vref_lo tn vss sg13_hv_nmos w=5u l=8u
XM8D swl vref_lo tn vss sg13_hv_nmos w=5u l=8u

* M9 M10 mirror into the P tail, four equal devices
XM9 swl swl vdd vdd sg13_hv_pmos w=8u l=4u
XM10A tp swl vdd vdd sg13_hv_pmos w=8u l=4u
XM10B tp swl vdd vdd sg13_hv_pmos w=8u l=4u
XM10C tp swl vdd vdd sg13_hv_pmos w=8u l=4u

* M5 switch, four PMOS input units in the pair's well
XM5A swh vref_hi tp tp sg13_hv_pmos w=8u l=6.5u
XM5B swh vref_hi tp tp sg13_hv_pmos w=8u l=6.5u
XM5C swh vref_hi tp tp sg13_hv_pmos w=8u l=6.5u
XM5D swh vref_hi tp tp sg13_hv_pmos w=8u l=6.5u

* M6 M7 mirror into the N tail, four equal devices
XM6 swh swh vss vss sg13_hv_nmos w=4u l=4u
XM7A tn swh vss vss sg13_hv_nmos w=4u l=4u
XM7B tn swh vss vss sg13_hv_nmos w=4u l=4u
XM7C tn swh vss vss sg13_hv_nmos w=4u l=4u

.ends ar_input
