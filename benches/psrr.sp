* angle-rail supply rejection of the follower at mid-supply

.param vin={vdd/2}

Vdd vdd 0 dc {vdd} ac 1
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

Vin src 0 {vin}
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

* DC point by transient, as in the loop bench
.option noopiter gminsteps=0 srcsteps=0

.control
optran 0 0 0 50n 10u 0

* the follower's own operating point, to show that it started
op
let out_v = v(out)
echo "out_v = $&out_v"

ac dec 20 1 100meg
let psrr = -db(v(out))
wrdata psrr psrr

* 20 points a decade from 1 Hz: 100 Hz is point 40, 10 kHz point 80, 1 MHz point 120
let psrr_100hz_db = psrr[40]
let psrr_10khz_db = psrr[80]
let psrr_1mhz_db = psrr[120]
echo "psrr_100hz_db = $&psrr_100hz_db"
echo "psrr_10khz_db = $&psrr_10khz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
.endc
.end
