* angle-rail output noise density of the follower at mid-supply

.param vin={vdd/2}

Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

Vin src 0 dc {vin} ac 1
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

* This ngspice refuses .noise under KLU, its default solver.
.option sparse

* DC point by transient, as in the loop bench
.option noopiter gminsteps=0 srcsteps=0

.control
optran 0 0 0 50n 10u 0

* the follower's own operating point, to show that it started
op
let out_v = v(out)
echo "out_v = $&out_v"

noise v(out) Vin dec 20 1 10meg
setplot noise1
let density = onoise_spectrum
wrdata noise density

* meas does not read noise plots, so the points are picked by index: 20 a decade from 1 Hz
let noise_1khz_nv = density[60] * 1e9
let noise_100khz_nv = density[100] * 1e9
echo "noise_1khz_nv = $&noise_1khz_nv"
echo "noise_100khz_nv = $&noise_100khz_nv"

* integrated from 10 Hz to 1 MHz, in the second run's integrated-noise plot
noise v(out) Vin dec 20 10 1meg
let noise_rms_uv = onoise_total * 1e6
echo "noise_rms_uv = $&noise_rms_uv"
.endc
.end
