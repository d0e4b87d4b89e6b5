* angle-rail staircase from 0.1 V to VDD-0.1 V and back, 0.1 V steps on 2 us edges

.csparam vdd_level={vdd}

Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

* the staircase PWL is built in the control section
Vin src 0 0.1
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

.control
let dwell = 15u
* Every stair is read at its end alone, so slow edges and a 2 us step limit lose nothing
* and take a fifth of the CPU time of 10 ns edges with a 100 ns limit. At the five corners
* every stair read within 1.4 uV of those (extraction, 2026-12-26). A few stairs near the
* handovers still creep by microvolts at their end, and their readings move that much with
* the edge or the step limit alone. The settle bench covers the step response.
let edge = 2u
let top = floor((vdd_level - 0.2) / 0.1 + 1e-6)
let count = 2 * top + 1
let times = vector(2 * count)
let values = vector(2 * count)
let step = 0
while step < count
  if step <= top
    let level = 0.1 + 0.1 * step
  else
    let level = 0.1 + 0.1 * (2 * top - step)
  end
  let times[2 * step] = step * dwell + edge
  let times[2 * step + 1] = (step + 1) * dwell
  let values[2 * step] = level
  let values[2 * step + 1] = level
  let step = step + 1
end
let times[0] = 0
let pairs = vector(4 * count)
let k = 0
while k < 2 * count
  let pairs[2 * k] = times[k]
  let pairs[2 * k + 1] = values[k]
  let k = k + 1
end
alter @vin[pwl] = pairs
let stop_time = count * dwell
echo "steps = $&count"
echo "dwell_s = $&dwell"
save v(src) v(out)
tran 20n $&stop_time 0 2u
wrdata follow v(src) v(out)
rusage time
.endc
.end
