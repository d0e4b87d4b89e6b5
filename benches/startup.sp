* angle-rail power-up, supply ramp of ramp_s with the input at mid-supply, code 0 then full scale, then ibias late

.param ramp_s=10u
.param bit=0
.param dark=0
.param bias_at=1
.csparam ramp_time={ramp_s}

Vdd vdd 0 pwl(0 0 {ramp_s} {vdd})

* ibias is there from the start, except in the dark start, where it arrives at bias_at
Iib 0 ibias pwl(0 {2u*(1-dark)} {bias_at} {2u*(1-dark)} {bias_at+100n} 2u)

Vin src 0 pwl(0 0 {ramp_s} {vdd/2})
Rin src inp 1k

* trim pins follow the supply through the tester's source impedance
Vcode code 0 pwl(0 0 {ramp_s} {bit*vdd})
Rt0 code trim0 1k
Rt1 code trim1 1k
Rt2 code trim2 1k
Rt3 code trim3 1k
Rt4 code trim4 1k
Rt5 0 trim5 1k
Vpd pd 0 0

Xdut vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 pd angle_rail
Cload out 0 20p

* A 1 Tohm shunt on every node. Without it the ramp stopped on ibias near 1.1 to 1.4 V,
* where the pass device to bn turns on, at ss_cold or under the planted start-up fault at
* ff_cold, whatever first step was tried. It adds picoamperes against the DAC's 8 nA units.
.option rshunt=1e12

* A 10 pA current tolerance, ten times ngspice's default: on the schematic at tt the 10 us
* ramp at full scale stopped on ibias 15 us in without it.
.option abstol=1e-11

.control
save v(vdd) v(src) v(out) v(ibias) v(xdut.bp_tail)
save v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3)
save v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)

* The first step stays ramp_time / 200, as in the runs that stopped on ibias before the
* shunt was added, and every later step may grow to 200 ns. The quiet 500 us after a
* trimmed ramp took most of the bench's time at 50 ns steps. With 0.5 us the schematic
* stopped on ibias again.
* The slow ramp takes 100 ns at most. It spends about 100 us with vdd between 1.1 and
* 1.4 V, where the ready detector trips, and at 200 ns it stopped there on ibias: at
* ss_cold (full scale, 435 us) and under MSU1's gate on vss at ff_cold (code 0, 305 us),
* extraction, signoff sim, 2026-12-26.
let first_step = ramp_time / 200
let max_step = 200n
if ramp_time > 100u
  let max_step = 100n
end
if first_step > max_step
  let first_step = max_step
end

* every vector the loops set is made here, in the constant plot, because one made after a
* tran lives in that tran's plot and is gone once the next tran starts
let bits = 0
let stop_time = 0
let dark_start = 0
let bias_time = 0

* code 0, then magnitude 31: a trimmed run lasts 500 us so that a dark DAC shows
while bits < 2
  alterparam bit = $&bits
  reset
  let stop_time = ramp_time + 100u + 400u * bits
  tran $&first_step $&stop_time 0 $&max_step uic
  wrdata startup_$&bits v(vdd) v(src) v(out) v(ibias) v(xdut.bp_tail) v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3) v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)
  echo "stop_time_$&bits = $&stop_time"
  rusage time
  let bits = bits + 1
end

* Dark start at code 0: the supply ramps with no ibias, so every bias line is dark and
* the floating source's mirrors are off, fa well above its running level and fb well
* below. ibias then arrives 20 us after the ramp. Only the fast ramp's run takes it,
* because once the supply has settled the start no longer depends on the ramp.
if ramp_time < 100u
  let dark_start = 1
  let bias_time = ramp_time + 20u
  let stop_time = bias_time + 60u
  alterparam bit = 0
  alterparam dark = 1
  alterparam bias_at = $&bias_time
  reset
  tran $&first_step $&stop_time 0 $&max_step uic
  wrdata startup_dark v(vdd) v(src) v(out) v(ibias) v(xdut.bp_tail) v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3) v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)
  echo "bias_time = $&bias_time"
  echo "stop_time_dark = $&stop_time"
  rusage time
end
echo "dark_start = $&dark_start"
echo "ramp_time = $&ramp_time"
.endc
.end
