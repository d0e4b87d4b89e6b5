* angle-rail supply current, follower at mid-supply input

.param vin={vdd/2}

* supply ramp, then idle
Vdd vdd 0 pwl(0 0 10u {vdd})
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

* input through the source impedance
Vin src 0 {vin}
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

.control
save v(out) v(src) i(Vdd) v(ibias) v(xdut.bp_tail)
save v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3)
save v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh)
tran 50n 200u
meas tran idd_avg avg i(Vdd) from=180u to=200u
let idd_ua = -idd_avg*1e6
meas tran out_v avg v(out) from=180u to=200u
let error_mv = (out_v - v(src)[length(v(src))-1])*1e3
echo "idd_ua = $&idd_ua"
echo "follow_error_mv = $&error_mv"
let last = length(v(out)) - 1
let state = vector(9)
let state[0] = v(ibias)[last]
let state[1] = v(xdut.bp_tail)[last]
let state[2] = v(xdut.xsumming.fa)[last]
let state[3] = v(xdut.xsumming.sf1)[last]
let state[4] = v(xdut.xsumming.fb)[last]
let state[5] = v(xdut.xsumming.sf3)[last]
let state[6] = v(xdut.xsumming.su)[last]
let state[7] = v(xdut.xinput.swl)[last]
let state[8] = v(xdut.xinput.swh)[last]
echo "state $&state"
rusage time
.endc
.end
