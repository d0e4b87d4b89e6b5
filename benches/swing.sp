* angle-rail output swing, sourcing 50 uA with the input at vdd, then sinking 50 uA at vss

.csparam vdd_level={vdd}

Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

* input at each rail in turn, 10 ns edges
Vin src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

* A 10 pA current tolerance, as in the power-down bench: with the default, the input step at
* ss_cold stopped on ibias with a 0.25 us or 0.5 us step limit. Headroom moves by 2 uV.
.option abstol=1e-11

* load drawn from out, then pushed into it
Iload out 0 pwl(0 50u 50u 50u 50.01u -50u)

.control
save v(out)
* A 0.5 us step limit reads both headrooms within 4 uV of the 20 ns default at ss_cold and
* ff_cold in 40 % of the time (extraction, 2026-12-26). With 2 us the sinking reading at
* ss_cold came out as 0.
tran 20n 100u 0 0.5u
meas tran out_high avg v(out) from=45u to=50u
meas tran out_low avg v(out) from=95u to=100u
let headroom_high = (vdd_level - out_high) * 1e3
let headroom_low = out_low * 1e3
echo "headroom_high_mv = $&headroom_high"
echo "headroom_low_mv = $&headroom_low"
rusage time
.endc
.end
