* angle-rail output stage: common-source class-AB pair with Miller capacitors

.subckt ar_output vdd vss gp gn out rdy rdyb

* M25 M26, 14 uA quiescent
* 28 fingers each in moderate inversion, near the kit's gm/Id ceiling without
* loading the gates so much that the second pole moves in.
XM25 out gp vdd vdd sg13_hv_pmos w=112u l=0.5u ng=28
XM26 out gn vss vss sg13_hv_nmos w=42u l=0.5u ng=28

* out high-impedance in power-down and until the bias is back
* Minimum-size clamps: their drain capacitance and leakage load the gain nodes, against
* the 2.5 pF of the Miller capacitors.
XMPGP gp rdy vdd vdd sg13_hv_pmos w=1u l=1u
XMPGN gn rdyb vss vss sg13_hv_nmos w=1u l=1u

* CM1 CM2, 1.25 pF each, bottom plates on out
XCM1 gp out cap_cmim w=28.8u l=28.8u
XCM2 gn out cap_cmim w=28.8u l=28.8u

* CG, 0.17 pF, evens out the charge that gp and gn take at release
* M25's gate is 2.7 times M26's, so without CG gn reaches its level first and M26 pulls a
* held out down by up to 55 mV. Cold corners want more and hot ones less, and 0.17 pF
* keeps both within about 25 mV at code 0 (Design failures, "Output dip at a held wake").
XCG gn vss cap_cmim w=10.8u l=10.8u

.ends ar_output
