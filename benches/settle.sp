* angle-rail 1 V step response centred on mid-supply, rising then falling

.param low={vdd/2-0.5} high={vdd/2+0.5}

Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

* 10 ns edges at 20 us and 40 us
Vin src 0 pwl(0 {low} 20u {low} 20.01u {high} 40u {high} 40.01u {low})
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

.control
save v(src) v(out)
tran 10n 60u 0 20n
wrdata settle v(src) v(out)
rusage time
.endc
.end
