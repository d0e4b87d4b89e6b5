* angle-rail power-up, supply ramp of ramp_s with the input at mid-supply, code 0 then full scale

.param ramp_s=10u
.param bit=0
.csparam ramp_time={ramp_s}

Vdd vdd 0 pwl(0 0 {ramp_s} {vdd})
Iib 0 ibias dc 2u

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

.control
save v(vdd) v(src) v(out) v(ibias) v(xdut.bp_tail)
save v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3)
save v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)
let max_step = ramp_time / 200
if max_step > 200n
  let max_step = 200n
end

* code 0, then magnitude 31: a trimmed run lasts 500 us so that a dark DAC shows
let bits = 0
while bits < 2
  alterparam bit = $&bits
  reset
  let stop_time = ramp_time + 100u + 400u * bits
  tran $&max_step $&stop_time uic
  wrdata startup_$&bits v(vdd) v(src) v(out) v(ibias) v(xdut.bp_tail) v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3) v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)
  rusage time
  let bits = bits + 1
end
echo "ramp_time = $&ramp_time"
.endc
.end
