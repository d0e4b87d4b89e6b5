* angle-rail wake-up: power-downs held at 0.1 V, VDD-0.1 V and mid-supply, moved between the
* rails, a 200 ns pulse and a 1 us power-down; code 0, then full scale of each sign

.param bit=0 sign=0
.param ramp=10u settle=20u down=10u long=100u window=25u pulse=200n short=1u
.param lo=0.1 hi={vdd-0.1} mid={vdd/2}

* pd rises at each t_pd and falls at each t_wake; the input moves 5 us into the moved ones
.param t1={ramp+settle}
.param w1={t1+down}
.param t2={w1+window+settle}
.param w2={t2+down}
.param t3={w2+window}
.param w3={t3+long}
.param t4={w3+window}
.param w4={t4+down}
.param t5={w4+window+settle}
.param w5={t5+down}
.param t6={w5+window}
.param w6={t6+pulse}
.param t7={w6+window}
.param w7={t7+short}
.param stop={w7+window}

.csparam ramp_time={ramp}
.csparam stop_time={stop}
.csparam window_time={window}
.csparam held_low_s={w1}
.csparam held_high_s={w2}
.csparam down_s={w3}
.csparam up_s={w4}
.csparam held_mid_s={w5}
.csparam pulse_s={w6}
.csparam short_s={w7}
.csparam before_low_s={t1}
.csparam before_high_s={t2}
.csparam before_mid_s={t5}

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iib 0 ibias dc 2u

* input through the source impedance: slews while running before t2 and t5, moves while
* powered down in the down, up and short cases
Vin src 0 pwl(0 0 {ramp} {lo}
+ {w1+window} {lo} {w1+window+10n} {hi}
+ {t3+5u} {hi} {t3+5u+10n} {lo}
+ {t4+5u} {lo} {t4+5u+10n} {hi}
+ {w4+window} {hi} {w4+window+10n} {mid}
+ {t7+0.5u} {mid} {t7+0.5u+10n} {lo})
Rin src inp 1k

* pd from the tester with 10 ns edges
Vpd pdsrc 0 pwl(0 0
+ {t1} 0 {t1+10n} {vdd} {w1} {vdd} {w1+10n} 0
+ {t2} 0 {t2+10n} {vdd} {w2} {vdd} {w2+10n} 0
+ {t3} 0 {t3+10n} {vdd} {w3} {vdd} {w3+10n} 0
+ {t4} 0 {t4+10n} {vdd} {w4} {vdd} {w4+10n} 0
+ {t5} 0 {t5+10n} {vdd} {w5} {vdd} {w5+10n} 0
+ {t6} 0 {t6+10n} {vdd} {w6} {vdd} {w6+10n} 0
+ {t7} 0 {t7+10n} {vdd} {w7} {vdd} {w7+10n} 0)
Rpd pdsrc pd 1k

* trim pins follow the supply through the tester's source impedance
Vcode code 0 pwl(0 0 {ramp} {bit*vdd})
Vsign sign 0 pwl(0 0 {ramp} {sign*vdd})
Rt0 code trim0 1k
Rt1 code trim1 1k
Rt2 code trim2 1k
Rt3 code trim3 1k
Rt4 code trim4 1k
Rt5 sign trim5 1k

Xdut vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 pd angle_rail
Cload out 0 20p

.control
save v(src) v(out) v(ibias) v(xdut.bp_tail)
save v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3)
save v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate)
save v(xdut.tp) v(xdut.vref_hi) v(xdut.vref_lo)
echo "window_s = $&window_time"
echo "held_low_s = $&held_low_s"
echo "held_high_s = $&held_high_s"
echo "down_s = $&down_s"
echo "up_s = $&up_s"
echo "held_mid_s = $&held_mid_s"
echo "pulse_s = $&pulse_s"
echo "short_s = $&short_s"
echo "before_low_s = $&before_low_s"
echo "before_high_s = $&before_high_s"
echo "before_mid_s = $&before_mid_s"

* code 0, magnitude 31 with the sign low, then with the sign high
let run = 0
while run < 3
  if run eq 1
    alterparam bit = 1
  end
  if run eq 2
    alterparam sign = 1
  end
  reset
  * A 10 ns first step: with 20 ns the ramp stopped on ibias at ff_cold.
  tran 10n $&stop_time 0 100n uic
  wrdata wake_$&run v(src) v(out) v(ibias) v(xdut.bp_tail) v(xdut.xsumming.fa) v(xdut.xsumming.sf1) v(xdut.xsumming.fb) v(xdut.xsumming.sf3) v(xdut.xsumming.su) v(xdut.xinput.swl) v(xdut.xinput.swh) v(xdut.xtrim.unit_gate) v(xdut.tp) v(xdut.vref_hi) v(xdut.vref_lo)
  rusage time
  let run = run + 1
end
.endc
.end
