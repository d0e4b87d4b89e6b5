* angle-rail offset across the input-pair handover, staircase from 0.2 V to VDD-0.2 V

.csparam vdd_level={vdd}

Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

* the staircase PWL is built in the control section
Vin src 0 0.2
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

.control
let dwell = 15u
let edge = 10n
let count = floor((vdd_level - 0.4) / 0.1 + 1e-6) + 1
let pairs = vector(4 * count)
let step = 0
while step < count
  let level = 0.2 + 0.1 * step
  let pairs[4 * step] = step * dwell + edge
  let pairs[4 * step + 1] = level
  let pairs[4 * step + 2] = (step + 1) * dwell
  let pairs[4 * step + 3] = level
  let step = step + 1
end
let pairs[0] = 0
alter @vin[pwl] = pairs
let stop_time = count * dwell
echo "steps = $&count"
echo "dwell_s = $&dwell"
save v(src) v(out)
* A 1 us step limit reads every stair within 0.08 uV of a 0.1 us limit in 45 % of the CPU
* time (the 20 samples at tt, extraction, 2026-12-26). Each edge still starts from small
* steps, and the output has settled long before the reading.
tran 20n $&stop_time 0 1u
wrdata handover v(src) v(out)
rusage time
.endc
.end
