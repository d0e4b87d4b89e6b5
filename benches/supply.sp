* angle-rail supply current, follower at mid-supply input

.param vin={vdd/2}

* supply ramp, then idle
Vdd vdd 0 pwl(0 0 10u {vdd})
Iib 0 ibias dc 2u
Vtrim trim 0 0

* input through the source impedance
Vin src 0 {vin}
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim angle_rail
Cload out 0 20p

.control
save v(out) v(src) i(Vdd) @n.xdut.xoutput.xm26.nsg13_hv_nmos[ids]
tran 50n 200u
meas tran idd_avg avg i(Vdd) from=180u to=200u
let idd_ua = -idd_avg*1e6
meas tran out_v avg v(out) from=180u to=200u
let error_mv = (out_v - v(src)[length(v(src))-1])*1e3
echo "idd_ua = $&idd_ua"
echo "follow_error_mv = $&error_mv"
let output_ua = @n.xdut.xoutput.xm26.nsg13_hv_nmos[ids][length(v(out)) - 1] * 1e6
echo "output_quiescent_ua = $&output_ua"
.endc
.end
