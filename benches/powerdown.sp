* angle-rail power-down: supply current after 200 us with pd high, the leakage at out, and
* the output's step at entry

.param case=0
.param pd_ramp=0 vstart={vdd/2} vend={vdd/2} rforce=1e12 vforce=0
.param ramp=10u tpd=30u
.csparam stop_time={tpd+200u}
.csparam vdd_level={vdd}
.csparam tpd_time={tpd}

* supply ramp, then idle
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iib 0 ibias dc 2u
* the bias line from the chip's reference; without it the case with out forced stopped on
* ibias 1.2 us into the ramp on the schematic at tt, abstol and trtol notwithstanding
Cib ibias 0 1p
Vtrim trim 0 0

* input through the source impedance; a step at tpd that pd interrupts mid-slew
Vin src 0 pwl(0 0 {ramp} {vstart} {tpd-0.5u} {vstart} {tpd-0.49u} {vend})
Rin src inp 1k

* pd through the tester's impedance: high through the ramp, or rising at tpd
Vpd pdsrc 0 pwl(0 0 {ramp} {pd_ramp*vdd} {tpd} {pd_ramp*vdd} {tpd+10n} {vdd})
Rpd pdsrc pd 1k

Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail
Cload out 0 20p

* A 10 pA current tolerance, ten times ngspice's default, and a truncation error factor of 1
* rather than 7. The ramp stopped on ibias at a new corner after each small change to the
* bias (last at ff_cold, 1.0 us in, with a 5 ns first step), and with either setting alone
* or other first steps at one corner or another (Design failures, "Ramps that stalled on
* ibias"). Together they run at every corner, at about 2.7 times the CPU time.
.option abstol=1e-11 trtol=1

* out forced by a bench source at 0 V, then at vdd; open otherwise
Vforce force 0 pwl(0 0 {tpd+100u} 0 {tpd+100.01u} {vforce})
Rforce force out {rforce}

.control
save v(out) i(Vdd) i(Vforce)
let v_mid = vdd_level / 2
let v_high = vdd_level - 0.1
let t_idd = stop_time - 5u
let t_low_from = stop_time - 105u
let t_low_to = stop_time - 100u
let t_entry = tpd_time
let t_entry_end = tpd_time + 5u
let entry_stop = tpd_time + 6u

* mid-supply, a full slew interrupted, pd high through the ramp, then out forced
let index = 0
while index < 4
  if index eq 1
    alterparam vstart = 0.1
    alterparam vend = $&v_high
  end
  if index eq 2
    alterparam vstart = $&v_mid
    alterparam vend = $&v_mid
    alterparam pd_ramp = 1
  end
  if index eq 3
    alterparam rforce = 1
    alterparam vforce = $&vdd_level
  end
  reset
  * A 5 ns first step: from 50 ns the ramp stalled at ff_cold on ibias (0.9 us, 0.3 V), and
  * from 10 ns at ss_cold (1.6 us and 12 us) once CG and MB9P were drawn.
  tran 5n $&stop_time 0 1u uic
  meas tran idd avg i(Vdd) from=$&t_idd to=$&stop_time
  meas tran out_end find v(out) at=$&stop_time
  meas tran force_low avg i(Vforce) from=$&t_low_from to=$&t_low_to
  meas tran force_high avg i(Vforce) from=$&t_idd to=$&stop_time
  let idd_ua = -idd * 1e6
  let leak_low_na = -force_low * 1e9
  let leak_high_na = -force_high * 1e9
  echo "case $&index $&idd_ua $&out_end $&leak_low_na $&leak_high_na"
  if index eq 0
    meas tran entry_held find v(out) at=$&t_entry
    meas tran entry_end find v(out) at=$&t_entry_end
    meas tran entry_max max v(out) from=$&t_entry to=$&t_entry_end
    meas tran entry_min min v(out) from=$&t_entry to=$&t_entry_end
    echo "entry $&v_mid $&entry_held $&entry_end $&entry_max $&entry_min"
  end
  rusage time
  let index = index + 1
end

* the held output's step over the first 5 us after pd rises, near each rail
alterparam rforce = 1e12
alterparam vforce = 0
alterparam pd_ramp = 0
foreach level 0.1 $&v_high
  alterparam vstart = $level
  alterparam vend = $level
  reset
  tran 5n $&entry_stop 0 1u uic
  meas tran entry_held find v(out) at=$&t_entry
  meas tran entry_end find v(out) at=$&t_entry_end
  meas tran entry_max max v(out) from=$&t_entry to=$&t_entry_end
  meas tran entry_min min v(out) from=$&t_entry to=$&t_entry_end
  echo "entry $level $&entry_held $&entry_end $&entry_max $&entry_min"
  rusage time
end
.endc
.end
