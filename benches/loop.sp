* angle-rail loop gain of the closed follower, series injection at inm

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

* Every DC point comes from a transient from zero with the sources on, like a power-up.
* Newton and gmin stepping stall for minutes at the cold corners. The ac takes that point
* itself and keeps it as a plot of its own, so the state is read there and no separate
* op runs the start a second time.
.option noopiter gminsteps=0 srcsteps=0 keepopinfo

.control
* a 50 ns start step: the default one stalled on ibias at ff_hot and at ff, -40 C, passives wcs
optran 0 0 0 50n 10u 0
let level = 0.1
let index = 0
while level < vdd_level - 0.1 + 1e-6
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
  let level = level + 0.05
  let index = index + 1
end
.endc
.end
