* angle-rail brown-out: slow supply ramp to vdd, dip to 2.4 V and back, input at mid-supply

.param dip=2.4
.param ramp=1m

Vdd vdd 0 pwl(0 0 {ramp} {vdd} {2*ramp} {dip} {3*ramp} {vdd} {3*ramp+100u} {vdd})
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

Vin src 0 pwl(0 0 {ramp} {vdd/2} {2*ramp} {dip/2} {3*ramp} {vdd/2} {3*ramp+100u} {vdd/2})
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

.control
save v(vdd) v(ibias) v(xdut.bp_tail) v(xdut.xinput.swl) v(xdut.xinput.swh)
* a 0.25 us step: with 1 us the ramp stalls on ibias at ss_cold near 2.67 V
tran 1u 3.1m 0 0.25u uic
wrdata brownout v(vdd) v(ibias) v(xdut.bp_tail) v(xdut.xinput.swl) v(xdut.xinput.swh)
echo "ramp_s = 1e-3"
rusage time
.endc
.end
