* angle-rail loop gain at both ends of the input range and at mid-supply

.param level=0.1
.csparam vdd_level={vdd}

Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0

Vin src 0 {level}
Rin src inp 1k

* injection between the load and the sense pin
Xdut vdd 0 inp inm out ibias trim trim trim trim trim trim pd angle_rail
Vinj inm out dc 0 ac 1
Cload out 0 20p

* start by transient, as in the loop bench
.option noopiter gminsteps=0 srcsteps=0 keepopinfo

.control
optran 0 0 0 50n 10u 0
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = vdd_level / 2
let levels[2] = vdd_level - 0.1
let index = 0
while index < 3
  let level = levels[index]
  alterparam level = $&level
  reset
  ac dec 20 0.01 100meg
  let gain = -v(out)/v(inm)
  wrdata loop_$&index gain
  setplot previous
  let state = vector(10)
  let state[0] = v(out)
  let state[1] = v(ibias)
  let state[2] = v(xdut.bp_tail)
  let state[3] = v(xdut.xsumming.fa)
  let state[4] = v(xdut.xsumming.sf1)
  let state[5] = v(xdut.xsumming.fb)
  let state[6] = v(xdut.xsumming.sf3)
  let state[7] = v(xdut.xsumming.su)
  let state[8] = v(xdut.xinput.swl)
  let state[9] = v(xdut.xinput.swh)
  echo "level $&index $&level $&state"
  rusage time
  let index = index + 1
end
.endc
.end
