* angle-rail output headroom against load current, sourcing with the input at vdd, then sinking at 0 V

* times in us: 21 load levels of 50 us each way, the input dropping to 0 V in between
.param first=20 dwell=50 levels=21 drop={first + levels * dwell} second={drop + 20}
.csparam vdd_level={vdd} first={first} dwell={dwell} levels={levels} second={second}

Vdd vdd 0 pwl(0 0 10u {vdd})
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

Vin src 0 pwl(0 0 10u {vdd} {drop * 1e-6} {vdd} {drop * 1e-6 + 10e-9} 0)
Rin src inp 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

* staircases built in the control section
Isource out 0 0
Isink 0 out 0

* Each level is held 50 us and read over its last 5 us, as the swing bench reads its 50 uA.
* A 1 uA/us ramp read up to 1 mV more than held levels at tt. DC points failed here too: a
* transient per point, as in the loop bench, stalled on ibias at some loads, and a DC sweep
* jumped to a state with out near mid-supply from 20 uA sourcing at tt.
.control
let step_ua = 10
let edge = 0.01
let source_pwl = vector(4 * levels + 4) * 0
let sink_pwl = vector(4 * levels + 4) * 0
let level = 0
while level < levels
  let index = 4 * level + 2
  let current = level * step_ua * 1e-6
  let source_pwl[index] = (first + level * dwell + edge) * 1e-6
  let source_pwl[index + 1] = current
  let source_pwl[index + 2] = (first + (level + 1) * dwell) * 1e-6
  let source_pwl[index + 3] = current
  let sink_pwl[index] = (second + level * dwell + edge) * 1e-6
  let sink_pwl[index + 1] = current
  let sink_pwl[index + 2] = (second + (level + 1) * dwell) * 1e-6
  let sink_pwl[index + 3] = current
  let level = level + 1
end
let source_pwl[4 * levels + 2] = (first + levels * dwell + edge) * 1e-6
let sink_pwl[4 * levels + 2] = (second + levels * dwell + edge) * 1e-6
alter @isource[pwl] = source_pwl
alter @isink[pwl] = sink_pwl

save v(out)
let stop = (second + levels * dwell + 1) * 1e-6
tran 1u $&stop 0 100n

* on a 1 us grid, the mean of the last 5 us of each level
linearize v(out)
let high = vector(levels)
let low = vector(levels)
let load = vector(levels) * step_ua
let level = 0
while level < levels
  let last = first + (level + 1) * dwell
  let high[level] = (vdd_level - mean(v(out)[last - 5, last])) * 1e3
  let last = second + (level + 1) * dwell
  let low[level] = mean(v(out)[last - 5, last]) * 1e3
  let level = level + 1
end

setplot new
let load_ua = tran2.load
setscale load_ua
let headroom_mv = tran2.high
wrdata swing_source headroom_mv
let headroom_mv = tran2.low
wrdata swing_sink headroom_mv

* level 5 is 50 uA
let headroom_high_mv = tran2.high[5]
let headroom_low_mv = tran2.low[5]
echo "headroom_high_mv = $&headroom_high_mv"
echo "headroom_low_mv = $&headroom_low_mv"
.endc
.end
