Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix
that now stands.

Lower folding nodes at 75 mV
  The NMOS cascode bias diode (bn_casc) was drawn as wide as the cascodes, so it sat a
  threshold too low and pressed M15 and M16 into deep triode. The diode is now 1u/8u, a
  narrow long device that puts the folding nodes near 0.25 V.

Upper folding nodes 0.18 V below vdd
  The PMOS cascode bias diode (bp_casc) had the same fault mirrored, leaving M11 and M12
  without saturation margin. It is now 1u/3.3u, which places the nodes about 0.25 V below
  vdd.

Operating points that do not converge
  Newton iteration, gmin stepping and source stepping failed at about a quarter of the
  loop bench's input levels at tt, and at -40 C each level took 20 s or more before ngspice
  fell back to a transient. The loop bench and the trim readings now take every DC point
  from a transient from zero with the sources on, which is how the macro powers up, and
  check that the floating current and the tails came up in their normal state.

Trim DAC still dark in the DC point
  The unit gates of the DAC were charged by the 40 nA master current alone, so the 10 us
  transient that ngspice uses by default for its operating point left the DAC off, and
  every trim code read the same error. The trim readings then ran 300 us. Since the
  power-up kick (below) the DAC settles within 14 us at every corner and crossing. The
  readings ran 100 us until the CI run of commit 6cbfb9b took 31.4 minutes, and now run
  50 us. A trim run at tt over the 20 samples gave the same codes and trimmed offsets to
  within 0.1 uV (0.2923 mV at sample 10).

Transient start with a 1 us step
  Two of 20 mismatch samples stopped with 'timestep too small' on the ibias node when the
  start transient used a 1 us step. It then used 0.5 us, and a reading that still stops is
  run once more with a tenth of the step. On the extraction, a 0.5 us step made some codes
  take 75 s instead of 5 s, with the same reading in the end, and the CI run of commit
  e913931 took 28.5 minutes. The step is now 0.2 us.

Trim codes that changed nothing
  ngspice's ``alterparam`` took only the first of several parameters given on one line, so
  the trim bits after bit 0 were never set. Each reading now writes its code into its own
  deck.

Negative DC loop gain at the fast corners
  At ff_cold and ff_hot the loop gain at 10 mHz was negative, near 108 dB in magnitude,
  at most input levels. That is an open-loop pole in the right half plane near 4 Hz,
  although every transient bench settled. M19 stood the whole 2.4 V between gp and gn,
  and its impact-ionization current follows its channel current. At the loop bench's DC
  point for a 1.65 V input it was 1.3 nA at ff_cold and 0.2 nA at tt. When the gp-gn
  common mode rises, M19's channel current and its avalanche current fall, so less current
  leaves gp. The operating-point figures put that negative conductance near 20 nS,
  against well under 1 nS of cascode output conductance. M19 now has a cascode M19C whose gate sits one diode
  above vcn, so M19 sees about 0.7 V. The UGF measurement no longer relies on the phase
  at the lowest frequency to check the sign of T.

  A level whose loop gain has a negative real part at the lowest frequency now fails the
  measurement and names the level, where the loop bench used only to count such levels.
  On a copy of the schematic with M19C removed (``signoff sim`` of the loop_rails bench
  with ``--schematic``, 2026-12-25, outside CI) the bench stopped at ff_cold on the 0.1 V
  level (T = -3.08e5 at 10 mHz) and at ff_hot on the 1.8 V level (T = -1.62e5).

Output quiescent current 20 uA instead of 14 uA
  The class-AB stacks were scaled from the output devices by width alone, but M20 runs
  at 1.2 uA against the stack's 1.5 uA, so M25 and M26 carried 20.5 uA at tt, and the
  supply bench read 45 uA before the trim DAC was even added. M21 and M23 are now four fingers of the output devices' 28, which
  gives 14 uA at tt.

Loop gain sweep starting above the dominant pole
  At ff_cold the DC gain is so high that the dominant pole sits below 1 kHz, and the phase
  at the first point of a sweep from 1 kHz was already -90 degrees, so the measurement
  could not tell the sign of the loop gain. The sweep now starts at 10 mHz.

Trim DAC slower than its start-up budget
  Once the startup bench ran a full-scale code for 500 us after the ramp, the output
  settled 27.7 us after a 10 us ramp at tt and 29.2 us at ss_hot (``signoff sim`` of the
  startup bench, one corner at a time, 2026-12-25). That is inside the 50 us limit but
  not the 20 us budget. The unit gates were charged by the 40 nA master copies alone, at
  about 21 mV/us at tt, which puts the gate capacitance near 2 pF rather than the 8 pF
  first estimated. A kick now charges the gates from a 0.25 uA copy of the gate-chain
  bias until a spare unit stack, set against a half-strength master copy, carries half
  its final current. The same runs then gave 8.3 to 12.2 us over the five corners.

Brown-out release judged with the wrong margin
  The first brownout bench called a tail back at It when its switch mirror gate sat
  0.2 V inside the bias diode, and read 2.832 V at ss_cold against the 2.8 V row. A fixed
  margin is stricter the colder the part, because the diode's current falls by a decade
  in fewer millivolts. A margin of eight thermal voltages, estimated from the inversion
  level of the bias diodes, then read 2.766 V at ss_cold but 2.867 V at ss_hot. To find
  the right margin, the slow ramp was run once more on the schematic at ss_cold and ss_hot
  with the input devices' currents probed (2026-12-25, outside the benches, which read
  nodes only). The tails came within 10 % of It at 2.686 V and 2.722 V. A margin of six
  thermal voltages was never met there while a tail was more than 10 % off, and five was,
  at three cold points. The circuit was left as it is, and the margin is now six thermal
  voltages (121 mV at -40 C, 185 mV at 85 C), which reads 2.709 V at ss_cold and 2.774 V
  at ss_hot on the schematic.

Trim step spread from the DAC master
  The trim step spread from 0.46 to 0.69 mV over 20 samples. The master takes the
  difference of two 250 nA branch currents, about 40 nA, so the offset of the replica pair
  against its 24 mV drive and the mismatch of its 20 um2 PMOS load both land on it at six
  times their relative size. The replica pair now has twice the W and L (same inversion
  level) and the load is 4u/20u. The trim bench at tt (20 samples, ``signoff sim``,
  2026-12-25) gives a step of 0.51 to 0.64 mV and a trimmed offset of at most 0.287 mV.

Start transients that stall on ibias
  In the first CI run with the node-reading benches, the loop bench's first operating
  point at ff_hot and the brownout ramp at ss_cold stopped with 'timestep too small' on the
  ibias node, and a crossing run did the same at ff and -40 C with the passives at wcs.
  The loop bench now starts its transient operating points with a 50 ns step and the
  brownout ramp runs with a 0.25 us step, and the next CI run had no such stop.

Model bench output stage that never reached its operating point
  The output-stage block run holds out at mid-supply through a 1 MH inductor and biases
  the gates through 1 Gohm, so that above a few hertz the stage is free. With the
  transient start that the other decks use, ngspice ran 10 us of a circuit whose time
  constants are seconds, and the operating point it kept had the output at 1.49 V and a
  gate 1 V off its source. The fitted second pole came out at 91 MHz. That block run now
  takes a plain operating point, and the fit refuses a pole outside its sweep.

Swing against load from DC points
  The first swing-against-load deck swept the load current as DC points with the input at
  vdd. From 20 uA sourcing on, the sweep landed on a solution with out near 1.65 V and
  stayed there, and one operating point per load level with a transient start stopped on
  ibias at 100 uA sinking. The deck now holds each load level 50 us in one transient and
  reads the last 5 us, as the swing bench does, which gives the swing bench's 2.72 mV at
  tt when sourcing 50 uA. Whether the circuit can reach the 1.65 V state in time was not
  checked.

Two layout builds at once
  The CI run of commit 5750a48 failed the mirror_one_to_two fault because its build did:
  the kit's PCell library writes a preprocessed module to a fixed name in the temporary
  folder and deletes it after loading, and the two planted faults built their layouts at
  the same time (FileNotFoundError on bondpad_code_pre.py). The run of 6cbfb9b had passed
  the same two builds by luck. ``make layout`` now gives KLayout its own temporary folder
  under build/.

Model bench stopped by the right-half-plane check
  The CI run of commit f7a2e6b (2026-12-25) gave no model_agreement figure at any corner:
  the model bench swept its loops from 20 kHz, above the dominant pole, where T lags by a
  little more than 90 degrees, so its real part is already negative (T = -0.24 - 46.4j at
  tt) and the new check took it for a pole in the right half plane. The model bench now
  sweeps from 10 mHz, as the loop bench does.

Antenna diodes that stop the simulator
  The trim pins and pd reach only gates, so each got an antenna diode. With the kit's
  dantenna on pd, ngspice stopped with 'timestep too small' at the end of a falling edge
  on that pin, also in a deck that held nothing else, and the kit's dpantenna did so once
  in a wake run. Each of these pins now carries the drain of an off 1/1 NMOS instead,
  which is a diffusion that the antenna rules count as well.

Output dip when the clamps let go
  After a wake the gp and gn clamps and the class-AB control clamps are held until the
  bias is back. At first the PMOS clamps took their gate straight from the slow detector
  node and the NMOS clamps from an inverter on it, so vcn and gn were freed while gp was
  still at vdd. M19 then pulled gn up to about 0.6 V and M26 pulled out down before M25
  could act. The wake bench at ff_cold (``signoff sim`` on the schematic, 2026-12-25,
  outside CI) printed an excursion of 106 mV on an upward wake against the 50 mV row.
  rdy and rdyb now come from two inverters in series, so every clamp lets go on the same
  edge, and the same run printed 31 mV.

Wake kick that overshot
  The first wake kick was a 1 uA source, as the plan asked. The kick's sense node lets go
  about 2 us after pd falls, so the kick carried the DAC's unit gates 130 mV past their
  value and the output 140 mV past its final level (the wake bench on the schematic at tt,
  ``signoff sim``, 2026-12-25, outside CI). The kick is now the gate-chain bias
  copy, 0.25 uA, and its inverter is skewed so that it lets go sooner.

DAC unit gates that settled slowly
  With the 0.25 uA kick the wake bench at tt printed wake_us of 17.2 us and an excursion
  of 54 mV (``signoff sim`` on the schematic, 2026-12-25, outside CI), both from the unit
  gates' tail, whose time constant is C nUT / I with the 40 nA master current. Ten master
  copies now feed ten unit diode stacks, which doubles the current into the gates while
  the unit stays at (I1 - I2)/5. With the skewed kick inverter the same run printed
  11.7 us and 32 mV.

Wake overshoot from the sense wire
  On the first extraction with power-down the wake bench met wake_up but printed an
  excursion of 51.4 mV at tt, 57.7 mV at ss_hot and 56.7 mV at ff_hot (``signoff sim`` of
  the extraction, 2026-12-25, outside CI). The DAC kick let go about 4 us later than on
  the schematic and carried the unit gates 74 mV past their value. The spare stack that
  drives the sense node sat in the middle of the unit array, so the sense wire ran to the
  top of the DAC and held 57 fF against the devices' few fF, charged by a few nA. The
  spare stack now sits beside the sense devices, off the array (its matching does not
  matter for a half-current threshold), and the wire holds 8.7 fF. The same runs then
  printed 40.0, 41.2 and 43.8 mV, with wake_up 13.3, 14.5 and 14.6 us.

Output dip at a held wake
  With the input held at VDD-0.1 V through a power-down, out fell 54 to 64 mV below its
  held level when the clamps let go (the wake bench's held wakes on the extraction at
  ff_cold, ``signoff sim``, 2026-12-26, outside CI). The class-AB current that pulls gp
  down is the current that lifts gn, and gn needs less charge: M25's gate is 2.7 times
  M26's and gp swings 0.66 V against gn's 0.56 V. gn was at its level within 150 ns of
  rdy with gp still 62 mV above its own, so M26 ran at its quiescent current against an
  M25 that was nearly off. We tried five ways of sequencing the release on the schematic
  at ff_cold before finding the cause. Tying gp and gn to s21 and s23 until rdy gave
  34 mV, and -383 mV once both stacks were fed from bn, because the summing currents
  overwhelm a diode tie. Lighting both stacks when pd falls gave +54 to +76 mV (gp now
  led). Lighting vcp alone gave 16 to 26 mV near VDD but 45 to 73 mV elsewhere, lighting
  vcn and vcc alone 100 to 560 mV, and a later gn clamp release made no difference. CG,
  a small MIM capacitor from gn to vss, evens out the charge. A deck of the code-0 wakes
  on the extraction at every corner (outside CI, 2026-12-26) gave a worst excursion of
  54 mV without it, 25.5 mV with 0.15 pF and 33.8 mV with 0.2 pF, cold corners wanting
  more and hot ones less. CG is 0.17 pF.

DAC overshoot after a wake
  At a full-scale code the wake bench's worst excursions came from the DAC rather than the
  release: the kick let go about 2 us after the unit gates had passed their value and
  carried them 50 to 70 mV beyond it, and out followed by up to 39 mV at ss_hot
  (extraction, outside CI, 2026-12-26). The sense node fell on the difference between one
  spare unit and half a master device, about 4 nA. A quarter-current threshold changed
  nothing, and a kick of half the current let go later with the same overshoot. With
  the spare stack and the reference four units wide, the kick let go at 6.5 us instead of
  7.2 us and the gates overshot by 31 to 38 mV, which brought that case from 40.8 to
  21.0 mV. Out still steps by the trim shift, 15 to 20 mV at full scale, while the DAC is
  dark after the release, so a full-scale wake stays above a code-0 wake.

vref_hi and tp below vss at a wake
  On a wake MB9, fed from bn, sank current about 0.5 us before MRHT, fed from bp_tail,
  conducted. vref_hi fell from 2.12 V to near 0 V, and tp followed through M5 to -0.54 V at
  ff_cold, forward-biasing the P pair's well. MB9 now takes its current from bp_tail
  through a quarter-size copy, so the sink never leads its source. The wake bench on the
  extraction printed tp_min_v of 0.37 to 0.59 V and vref_hi_min_v of 0.65 to 0.82 V at
  tt, ss_hot, ff_cold and ff_hot (``signoff sim``, 2026-12-26, outside CI).

Output step at power-down entry
  tp floats in power-down. Near VDD it fell about 2.5 V as pd rose and pulled the held
  output 13 to 23 mV through M2's gate-to-well capacitance. Tying tp to vdd would turn M1
  and M2 on from the pins. A clamp of vref_hi to vdd kept M5 off but lifted tp, and out
  moved 9 to 12 mV the other way (schematic, ff_cold, outside CI, 2026-12-26). MCRH now
  connects vref_hi to tp until rdy, so M5 sees no gate drive and tp stays where it was. The
  powerdown bench on the extraction printed entry steps of 6.1 to 9.0 mV over the five
  corners (``signoff sim``, 2026-12-26, outside CI), upward near VDD and downward near vss.
  We put what is left down to the Miller capacitors: near VDD, M25 runs with 0.1 V across
  it, so gp sits lowest and its clamp to vdd lifts out through CM1 more than gn's clamp
  pulls it down through CM2.

Ramps that stalled on ibias
  The power-down bench's second case (pd rising in a full slew) stopped at ff_cold with
  'timestep too small' on ibias 0.9 us into the supply ramp, with its 50 ns first step.
  With a 10 ns first step the case runs through (17.6 s of ngspice time for that case
  alone, 2026-12-25). A 0.2 us largest step ran through as well, in 24.4 s. The CI run of
  commit 9a81286 then missed the planted start-up fault: under it, the start-up bench's
  1 ms ramp at ff_cold and full scale stopped the same way at 306 us, so that corner gave
  no figure instead of a failing one. With a 10 ns first step that run went through, but
  in the CI run of commit 256311d the fault-free macro then stopped the same way at ss_cold
  (1 ms ramp, full scale, 436 us), and a 50 ns first step brought the fault's stop back.
  Both stops fall where vdd reaches 1.1 to 1.4 V and the pass device from ibias to bn
  turns on, with bn floating until then. The start-up bench now puts a 1 Tohm shunt on
  every node (ngspice's rshunt) and keeps its first step. Both decks then ran through,
  each in about 55 s of ngspice time. The power-down bench cannot take the shunt, because
  its figures are in picoamperes. The wake bench with its held wakes stopped the same way
  at ss_cold, 5.5 us into the ramp, with a 10 ns first step on the extraction
  (``signoff sim``, 2026-12-26, outside CI), and now takes the shunt as well. In the CI
  run of commit ae6a2de the power-down bench stopped the same way at ff_cold (1.0 us, 5 ns
  first step, once MB9 was resized) and the swing bench at ss_cold at its input step (with
  a 0.5 us step limit). The swing bench runs through at every corner with a 10 pA current
  tolerance (abstol), ten times ngspice's default, which moved its headroom by 2 uV. The
  power-down bench then stopped at ff_hot instead, and at one corner or another with a 2 ns
  or 20 ns first step, with trtol=1 alone, with reltol=1e-3 and with ibias ramped with the
  supply. With abstol=1e-11 and trtol=1 together it ran through at all five corners, with
  the same figures within 0.1 % of the supply current in power-down except at ff_hot
  (4.0 against 4.6 nA, still decaying at 200 us), at 2.7 times the CPU time (``signoff sim``
  of the extraction, 2026-12-26, outside CI). On the schematic at tt the power-down bench
  still stopped, 1.2 us into the ramp in the case with out forced, and the start-up bench
  15 us into its full-scale 10 us ramp (``signoff sim --schematic``). A 1 pF capacitor on
  ibias in the power-down bench, standing for the bias line from the chip's reference, and
  the 10 pA tolerance in the start-up bench let both run on the schematic at tt and on the
  extraction at every corner. In the stopped power-down case the pass device XMPASS sat
  with ibias at 0.71 V, above vdd at 0.40 V, and bn near 0 V; replacing it with a resistor,
  swapping its drain and source in the netlist, or 0.2 pF on ibias each let that deck run.
  We have not found what in the device model stops the step.

Slow ramp that stalled again after the power-down repairs
  The start-up bench's 1 ms ramp stopped with 'timestep too small' on ibias at ss_cold
  (full scale, 435 us, vdd near 1.3 V), on the deck of the power-down landing as well as
  with the dark start, and under MSU1's gate on vss at ff_cold (code 0, 305 us). The stop
  falls where rdyb rises through the threshold of the rdy inverter. A 100 Gohm shunt only
  moved the stop to other corners and faults, 1 pF on ibias moved it to 451 us, and
  itl4=100, gmin=1e-11 and trapezoidal integration left it in place. Backward Euler and a
  100 ns largest step both ran through. The slow ramp now takes 100 ns at most, and every
  corner runs through with and without both start-up faults (extraction, ``signoff sim``,
  2026-12-26, outside CI). We have not found the cause in the models.

No dark state held without the start-up branch
  The start-up bench brings ibias in 20 us after a 10 us supply ramp, so every bias line
  and the floating source are dark when it arrives: fa sat 382 to 657 mV above its running
  level and fb 361 to 576 mV below at the five corners (extraction, ``signoff sim``,
  2026-12-26, outside CI). The source ran 1.1 to 1.24 us after ibias and the buffer settled
  in 13.4 to 15.4 us. With MSU1's gate on vss, a copy of the macro settled within 0.03 us of
  those times on the extraction and within 0.12 us on the schematic. A source held dark by
  initial conditions on fa and fb with the bias running started in 1.6 to 1.7 us either way
  at ss_cold, ss_hot, ff_cold and ff_hot (at tt ngspice could not hold the nodes and the
  run is void). M27 and M28 take their gates from the MF1 to MF4 stacks, which the bias
  feeds, so a dark source has more gate drive than a running one and starts as soon as the
  bias does. No corner holds the dark state, so no fault of a branch that never fires is
  planted. The branch stays, because it costs under 10 nA and covers a dark source that
  these runs do not reach.

Seeded loop levels
  One start a corner was first tried with each level's ac seeded from the last level
  (nodesets, .ic, or an operating point in the same run). Newton does not converge on this
  circuit even from the exact solution: ngspice ignores itl1 and runs 100 iterations,
  ringing 10 mV on out at tt and running off to kilovolts at ss_cold. A transient operating
  point started from such a seed, or after another analysis, stopped on 'timestep too
  small' or ended in the switch latch at ss_cold, with both switches on and out 10 mV off
  (loop decks on the extraction, 2026-12-26, outside CI). The loop bench now takes one
  transient that walks the input through the levels from the first level's state, and
  holds every node at the walk's voltage through a 1e15 H inductor for each level's ac.
  Against a start from zero at every level, UGF stayed within 0.24 % and PM within
  0.024 deg at every corner (same runs).

Tool notes
----------

These are faults of the tools that we met while building the macro. They are not design
failures, and none of them stands in the way of a figure.

Extraction that did not end
  On a copy of the GDS with every Metal2 track cut at one x position, ``signoff extract``
  left Magic running for more than 15 minutes, until its process was stopped. A layout
  fault that opens many nets may therefore hang the run rather than fail it. The planted
  layout fault (the P pair's well on vdd) fails LVS in seconds.
