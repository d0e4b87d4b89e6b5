* angle-rail wake-up: held at 0.1 V, input to VDD-0.1 V while powered down, wake; the same
* downwards; then a 1 us power-down ending at mid-supply; code 0, then full scale

.param bit=0
.param ramp=10u t1=30u down=100u window=50u short=1u
.csparam ramp_time={ramp}
.csparam wake_up={t1+down}
.csparam wake_down={t1+2*down+window}
.csparam wake_short={t1+2*down+2*window+short}
.csparam stop_time={t1+2*down+3*window+short}
.csparam window_time={window}

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iib 0 ibias dc 2u

* input through the source impedance, moved 5 us into each power-down
Vin src 0 pwl(0 0 {ramp} 0.1
+ {t1+5u} 0.1 {t1+5.01u} {vdd-0.1}
+ {t1+down+window+5u} {vdd-0.1} {t1+down+window+5.01u} 0.1
+ {t1+2*down+2*window+0.5u} 0.1 {t1+2*down+2*window+0.51u} {vdd/2})
Rin src inp 1k

* pd from the tester with 10 ns edges
Vpd pdsrc 0 pwl(0 0 {t1} 0 {t1+10n} {vdd}
+ {t1+down} {vdd} {t1+down+10n} 0
+ {t1+down+window} 0 {t1+down+window+10n} {vdd}
+ {t1+2*down+window} {vdd} {t1+2*down+window+10n} 0
+ {t1+2*down+2*window} 0 {t1+2*down+2*window+10n} {vdd}
+ {t1+2*down+2*window+short} {vdd} {t1+2*down+2*window+short+10n} 0)
Rpd pdsrc pd 1k

* trim pins follow the supply through the tester's source impedance
Vcode code 0 pwl(0 0 {ramp} {bit*vdd})
Rt0 code trim0 1k
Rt1 code trim1 1k
Rt2 code trim2 1k
Rt3 code trim3 1k
Rt4 code trim4 1k
Rt5 0 trim5 1k

Xdut vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 pd angle_rail
Cload out 0 20p

.control
save v(src) v(out) v(ibias) v(xdut.bp_tail)
save v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3)
save v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)
echo "wake_up_s = $&wake_up"
echo "wake_down_s = $&wake_down"
echo "wake_short_s = $&wake_short"
echo "window_s = $&window_time"
let bits = 0
while bits < 2
  alterparam bit = $&bits
  reset
  tran 20n $&stop_time 0 100n uic
  wrdata wake_$&bits v(src) v(out) v(ibias) v(xdut.bp_tail) v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3) v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)
  rusage time
  let bits = bits + 1
end
.endc
.end
