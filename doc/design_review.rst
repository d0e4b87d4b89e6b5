Design review
=============

The plan of angle-rail was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and the locked limits. Each finding below has its
failing case, how bad it is, what was done, and the bench or test that covers it. A second
review of the plan added C1. After the first cut, the repairs and the layout plan were
reviewed the same way and gave D1, D2 and L1 to L5. M1 is the planted slip that the
Verilog-A model must follow. The review of the model landing gave T1 to T14, and the review
of the plan for the specification's later work gave W1 to W5. The review of the power-down
landing gave P1 to P11, and the review of the plan for their repairs Q1 to Q5. A row whose
fix has not landed says so and names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The second pole planned at 3.5 MHz needed 440 uS from 8 uA, beyond the kit's gm/Id
       ceiling. With the gate capacitance multiplied by CL/Cc, the summing-mirror doublet
       and the UGF peak at ff_cold, the margin came to about 53 degrees before extraction.
     - phase_margin (locked, extracted)
     - Output quiescent current 14 uA, second pole at three times the peak UGF, margin
       budgeted at ff_cold on a handover peak. No nulling resistor was needed in the first
       cut.
     - loop bench at every corner, PM at each 50 mV level; the extracted-layout run comes
       with the layout.
   * - R2
     - Cascoded tails under the current switches lose compliance when the tail node is
       switched, so the working pair gets 3 to 3.5 It instead of 4 It.
     - erodes ugf_ratio
     - Single long-channel tails (8u/4u N, 32u/4u P), switches of four input-device units,
       references from a switch-on-tail replica plus 0.1 V across rppd.
     - loop bench prints both switch mirror gates at every level and corner, and fails when
       the tails at mid-supply are not at It; the Crossing runs.
   * - R3
     - M5 to M10 form a positive loop of gain 9 f5 f8. Where both handover windows overlap
       both switches can hold each other on.
     - erodes ugf_ratio, can latch
     - Windows kept apart at ss_cold and 3.0 V by the tracking references.
     - follow bench, staircase up and back, prints the hysteresis; loop bench at ss_cold;
       startup bench tail check (C1).
   * - R4
     - The 1:3 switch peaks at two thirds of a tail moved, +15 to +21 %, not the 10 %
       planned.
     - erodes ugf_ratio
     - Ripple budgeted at 1.2, UGF and PM taken at the peaks.
     - loop bench at 50 mV steps.
   * - R5
     - The model's UGF table was to come from the bench it is compared with, so the
       agreement row could not fail.
     - locked row that cannot fail
     - The model bench takes every parameter from its own block runs at the corner it is
       given: gm_total against input level from ar_input loaded by ar_summing (25 table
       points), CM1 + CM2 from the kit's cap_cmim, the second pole from ar_output driven by
       a current with the 20 pF load, the slew currents from the summing circuit
       overdriven, and the offset and trim step from the tester procedure on the macro. It
       then compares the model's UGF with the extracted macro's at all 63 levels 50 mV
       apart, so most of them fall between table points. A 1:2 mirror, as first planned,
       would cost about 13% of gm at a rail by hand calculation and fail no locked row, so
       the planted fault is the slip in the next row (M1). It was not simulated.
     - model_agreement row in the model bench; the mirror_one_to_two fault; tests of the fit
       in tests/test_model.py.
   * - M1
     - The three output units of M10 drawn onto the drain of their own diode M9: near vss
       the P pair keeps It instead of 4It and gm_total halves there.
     - a slip that the model must follow
     - Planted as mirror_one_to_two, the same slip in circuit/ar_input.spice and in the
       layout script's net table. At tt on the extraction the loop bench gives a UGF ratio
       of 2.28 and a least UGF of 453.6 kHz at 0.1 V (helper run of the patched commit
       dd8dd58). The model bench on the patched commit 7d21927 at tt reads gm_total 7.66 uS
       at 0.1 V where the clean macro gives 15.82 uS, a model UGF ratio of 2.235, and still
       agrees within 10.63 %. The fault is judged by ugf_ratio_rails, the short loop_rails
       bench's own row, and in the CI run of commit 931ba26 it failed that row at every
       corner, 1.925 to 2.034 against 1.6.
     - fault mirror_one_to_two in signoff/angle_rail.toml (fails ugf_ratio_rails).
   * - R6
     - A start-up branch that never lets go, or a floating source at low current, still
       lets the output reach mid-supply.
     - start-up unproven
     - settled_us counts the output within 1 mV of its final value, the floating source's
       gates within 2 mV of their settled offset from the replica stacks sf1 and sf3 (and
       within 15 mV of them), the start-up device 0.3 V below its source, both switch
       mirror gates six thermal voltages inside their bias diodes, and the DAC unit gate
       within 2 mV of its final value.
     - startup bench at every corner, both ramps, code 0 and full scale; the planted fault
       startup_never_releases, drawn in the schematic and the layout alike (L1).
   * - R7
     - M12 and M16 have more gm than the input pair; with 20 um2 mirrors the offset sigma
       was 3.5 to 4.6 mV.
     - erodes trim coverage
     - Mirrors 54 um2 (PMOS) and 84 um2 (NMOS), input devices 80 um2 (NMOS) and 52 um2
       (PMOS).
     - trim bench prints the untrimmed offset of 20 samples.
   * - R8
     - Near a rail one slew direction is limited by the floating current.
     - datasheet figure wrong
     - Floating current 3 uA, slew stated per direction.
     - settle bench prints the slew of both directions.
   * - R9
     - With 20 um2 pairs the handover step sigma is 1.3 mV.
     - stretch row missed
     - Larger input devices (R7).
     - handover bench, 20 samples.
   * - R10
     - A fixed 8 nA unit shifts a 5 mV correction by about 1 mV over temperature.
     - stretch row missed
     - DAC master from a quarter-size replica of the N input pair driven by a copy of
       ibias across rppd.
     - drift bench, 20 samples; trim bench prints the step.
   * - R11
     - The offset rows with samples did not say that they run at tt only.
     - unclear row
     - corners = ["tt"] with its reason in the locked limits.
     - signoff run table.
   * - C1
     - At ss_cold and 3.0 V a supply ramp through the overlap region could leave both
       current switches on, with tails above 4 It and the mid-supply UGF nearly doubled,
       while the startup bench looked only at the output, the floating current and the
       start-up branch, and the loop bench solved its own DC point.
     - can latch unseen
     - The startup bench now also requires both tails within 10 % of It. The loop bench
       takes each DC point from a transient from zero, like a power-up, and fails when the
       tails at mid-supply are not It. With the tracking references the latch was not seen:
       the loop bench at ss_cold (signoff sim, 2026-12-25) shows both pairs conducting
       only from 1.35 V to 1.6 V, and both start-up ramps end with the tails at It.
     - startup bench, both ramps, every corner; loop bench at every corner.
   * - D1
     - The DAC unit gates charge from the 40 nA master alone, so a trimmed part carries the
       wrong offset for tens of microseconds after power-up, and the startup bench ran at
       code 0 only. Measured at a full-scale code: 27.7 us at tt and 29.2 us at ss_hot after
       a 10 us ramp, against a 20 us budget.
     - start-up limit at risk at a trimmed code, unseen
     - A kick from a 0.25 uA copy of the gate-chain bias, released when a spare unit stack
       set against a half-strength master copy carries half its final current (L3). The
       unit gate area is kept. The startup bench runs code 0 and full scale, 500 us after
       the ramp for the trimmed run.
     - startup row at every corner, both ramps, both codes: 8.3 to 12.2 us on the
       schematic (signoff sim, one corner at a time, 2026-12-25), at most 14.6 us on the
       extraction (CI run of commit a6e3891).
   * - D2
     - A slow supply sweep holds both current switches on at low supply, and the margin to
       3.0 V was not recorded.
     - margin unrecorded
     - brownout bench and an own row, release_v at most 2.8 V at every corner. The tails are
       judged from the switch mirror gates, six thermal voltages inside their bias diodes,
       a margin set against the probed tail currents at ss_cold and ss_hot. No supply sense
       was needed: 2.709 V at ss_cold and 2.774 V at ss_hot on the schematic, at most
       2.778 V (ss_hot) on the extraction (CI run of commit a6e3891). The margin is only
       22 mV there, and mismatch is not simulated by this bench.
     - brownout_release row at every corner on the extraction; crossing runs.
   * - L1
     - Once every bench simulates the extraction, a fault that patches circuit/ alone
       changes nothing that a bench sees.
     - faults check fails
     - The start-up fault (MSU2's source drawn on fb) patches the subcircuit and the layout
       script's net table alike, with build = "make layout". The layout fault (the P pair
       and M5 drawn in a vdd well) patches the layout script and is caught by LVS.
     - faults check in both configurations.
   * - L2
     - Benches that read device currents fail on the extraction, whose devices are
       renumbered, and the trim commands write their own decks, which signoff does not
       rename.
     - supply, loop, startup and trim rows fail on the extraction
     - supply, loop, startup, brownout and the trim readings judge the running state from
       node voltages (fa and fb against sf1 and sf3, su, swl and swh against their bias
       diodes, the DAC unit gate). The trim readings take the flat name (xsumming_fa) when
       the netlist has no ar_summing subcircuit.
     - tests/test_bench_io.py (both name forms, each part of the state); the rows on the
       extraction.
   * - L3
     - A kick released when the master first conducts lets go with the unit gates near
       0 V, and a startup run that ends 100 us after the ramp judges a dark DAC against its
       own dark value.
     - start-up row passes a wrong trim
     - Kick released on a sensed unit current (D1); trimmed runs last 500 us after the ramp,
       and the full-scale run must end at least 10 mV from the code-0 run, or the DAC counts
       as dark; gate area kept.
     - startup row at a full-scale code; tests/test_bench_io.py for the dark-DAC test.
   * - L4
     - The DAC's PCells alone need about 3,700 um2, and a tie ring leaves inner stacks more
       than 20 um from a tie.
     - DRC fails (LU.b), area budget wrong
     - Tie rows inside the DAC array every second row of stacks; area budget 0.03 mm2. The
       drawn macro was 180.6 by 165.8 um, 29,943 um2, before power-down. With the
       power-down devices, CG and the wider kick sense it is 180.6 by 196.7 um,
       35,524 um2, over that budget.
     - drc in signoff/angle_rail_layout.toml; layout/rules.py (LU.b 0) in make check.
   * - L5
     - The repairs, the layout, the rule script and the reworked faults in one change.
     - schedule risk
     - Landed in three steps, each a commit: the repairs on the schematic, the drawn macro
       in its kind-analog configuration, then the extraction in the models configuration.
     - the commit history.
   * - T1
     - An open-loop pole in the right half plane passed the loop bench: with M19's cascode
       removed, the real loop gain at the lowest frequency is negative at most levels at ff,
       yet UGF and PM came out with no error.
     - three locked rows can pass a broken loop
     - The loop-gain measurement (anglerail.loopgain) fails a level whose real loop gain at
       the lowest frequency is negative, and the bench names the level. Shown on a copy
       without M19C (Design failures, "Negative DC loop gain at the fast corners").
     - tests/test_loopgain.py (an analytic loop gain with a right-half-plane pole); loop
       and loop_rails benches.
   * - T2
     - Folding-node headroom: at ff_hot M14 and M18 keep 10 to 44 mV above saturation, M11,
       M12, M15, M16 17 to 38 mV at the rails.
     - margin
     - Not landed: wider M11, M12, M14, M18 and re-centred cascode biases come with the
       trim point near each rail (signoff/pending, later-second-trim-point).
     - follow rows meanwhile; a headroom table at every corner comes with the repair.
   * - T3
     - The tail replicas sit deep in triode; switched tails keep 8 to 21 mV at ff_hot.
     - margin
     - Not landed: wider tails with the references kept come with the rail trims
       (later-second-trim-point).
     - brownout and loop rows meanwhile.
   * - T4
     - Figures in the docs that no bench printed: gm_total near 16 uS, an area comment that
       said a quarter for a half, a DAC settling claim.
     - wrong datasheet figures
     - The datasheet's gm_total is the model bench's printed range, with its run; the DAC
       comments give only what the startup and trim runs print; the settling claim is gone.
     - datasheet; the model bench prints gm_min_us and gm_max_us.
   * - T5
     - The loop bench judged the running state at mid-supply only, and the start-up bench
       printed the code-0 follower error without judging it.
     - a bad state at other levels unseen
     - The loop bench judges the running state at every level (floating source against its
       replicas, start-up branch, each tail where its switch lets it run); the start-up
       bench fails a code-0 follower error over its tolerance.
     - loop, loop_rails and startup benches; tests/test_bench_io.py.
   * - T6
     - No fill plan: the kit's filler lands unevenly on the matched groups.
     - systematic offset near the rails, handover step
     - Not landed: no-fill layers over the matched groups and capacitors come with the
       layout redrawn for matching, after the rail trims (later-second-trim-point).
     - signoff/pending.
   * - T7
     - Dummies do not give the halves of a matched group the same surroundings.
     - systematic offset, output quiescent current
     - Not landed: comes with the layout redrawn for matching (later-second-trim-point).
     - signoff/pending.
   * - T8
     - Wires cross matched gates (nd1 and nd2 along a DAC row; metal over the P pair).
     - systematic error
     - Not landed: comes with the layout redrawn for matching, with a script check and
       its test (later-second-trim-point).
     - signoff/pending.
   * - T9
     - The trim pins reach only gates, with no antenna diode.
     - gate-oxide damage at chip level
     - An antenna device on trim0 to trim5 and pd: the drain of an off NMOS (the kit's
       dantenna stops ngspice at a falling edge; Design failures, "Antenna diodes that
       stop the simulator").
     - LVS of the extraction (the devices are drawn) and DRC. signoff's DRC does not run
       the kit's antenna rules, so no antenna check stands behind the row.
   * - T10
     - The model's phase margin reads 7 to 10 degrees high.
     - a loop-settling prediction without the macro's overshoot
     - Not landed: the Miller zero and an excess-phase pole from block runs are later
       model work, held in signoff/pending (later-model-repairs).
     - signoff/pending.
   * - T11
     - The model's UGF reads high at every level (output gain dropped, gm read at the
       pairs' drains).
     - a locked row near its limit for a fit slip
     - Not landed: later model work (later-model-repairs).
     - model_agreement row meanwhile; signoff/pending.
   * - T12
     - The model's slew is symmetric where the macro's is not.
     - wrong slew for large hops
     - Not landed: later model work (later-model-repairs).
     - signoff/pending.
   * - T13
     - Model parameters not from block runs (idd, the output bias, offset and step).
     - provenance claim false
     - Not landed: later model work (later-model-repairs).
     - signoff/pending.
   * - T14
     - The trim search chooses only among three codes and throws away a better code it
       read.
     - a trimmable die fails the 0.5 mV row
     - Not landed: the least error over every code read, with non-monotonic tests, comes
       with the rail trims' searches (later-second-trim-point).
     - signoff/pending.
   * - W1
     - Power-down left paths on: M20 against the decaying class-AB stack, and the kick's
       sense node floating into its inverter's threshold.
     - pd_current fails at the cold corners
     - Every device whose source or drain pd clamps has its gate clamped: vcp to vdd, vcn
       and vcc to vss, the kick's sense node to vdd; every inverter gate sits at a rail.
     - powerdown bench at every corner: after 200 us, after a power-down begun in a full
       slew, and with pd high through the supply ramp.
   * - W2
     - The 20 us wake budget did not close: after pd, bias, master, sense and kick all run
       after the edge.
     - wake_up fails
     - The sense node is clamped to vdd in power-down, so the kick arms at once, and the
       kick lets go on the sensed unit current. The kick stays at the gate-chain bias,
       0.25 uA, because 1 uA overshot by 140 mV at the output. Ten master copies into ten
       unit diode stacks halve the unit gates' tail, and every output and control clamp
       lets go on one edge (Design failures, "Wake kick that overshot", "DAC unit gates
       that settled slowly" and "Output dip when the clamps let go").
     - wake bench at every corner, both directions, code 0 and full scale, and a 1 us
       power-down; its excursion row (50 mV).
   * - W3
     - The rail DACs relight slowly from dark.
     - wake and settling fail on a trimmed part
     - Not landed: the rail DACs are later work (later-second-trim-point).
     - signoff/pending.
   * - W4
     - A headroom repair by a larger replica drop moves the handover references inward.
     - brownout row fails; rail trim not orthogonal
     - Not landed: the headroom repair keeps the references where they are and comes with
       the rail trims (later-second-trim-point).
     - brownout row meanwhile.
   * - W5
     - The model's wake would be too fast: its bias state alone wakes in about 1 us while
       the trim currents take longer.
     - a synthesizer simulation gets a wrong wake-up
     - Partly landed: the model takes pd through a bias state whose time constant comes
       from a block run of ar_bias waking, and the model bench prints its wake beside the
       transistors'. The review of the power-down landing corrected the cause (P9): at
       code 0 the DAC injects nothing, and the model's slow wake is the missing ready delay
       and the bias load, held in signoff/pending (model-trim-state) with P8 to P10.
     - model bench (tau_wake_us, model_wake_us, transistor_wake_us); signoff/pending.
   * - P1
     - A wake with the input held dips the output: at VDD-0.1 V and ff_cold, 82.8 mV on
       the extraction, because gn is back at its level within 70 ns while gp is still
       76 mV above its own.
     - own row wake_excursion fails in the commonest wake
     - CG, 0.17 pF from gn to vss, evens out the charge that the class-AB current moves
       off gp and onto gn, so M25 and M26 come back together. The spare stack and the
       reference of the DAC kick are four units wide, so the kick lets go sooner and the
       unit gates overshoot less (Design failures, "Output dip at a held wake" and "DAC
       overshoot after a wake"). The wake bench wakes held at 0.1 V, mid-supply and
       VDD-0.1 V, moved both ways, after a 200 ns pulse and a 1 us power-down, at code 0
       and both signs of full scale.
     - wake_excursion at every corner: 28.7 to 45.8 mV in the CI run of commit 3f6ddb3.
       The aim of 25 mV is not met at a full-scale code, where out steps by the trim shift
       while the DAC is dark.
   * - P2
     - vref_hi returned from below: MB9 (on bn) sank 0.3 us before its source MRHT (on
       bp_tail) conducted, and tp, the P pair's tail and well, followed through M5 to
       -0.54 V at ff_cold.
     - junction forward bias at every wake near vss
     - MB9 takes its current from bp_tail through a quarter-size copy, and MCRH holds
       vref_hi on tp until rdy. vref_lo was checked the same way and moves only upward.
     - wake bench prints tp_min_v, vref_hi_min_v and vref_lo_max_v; own row wake_tp_min
       (at least -0.3 V), 0.367 V at worst in the CI run of commit 3f6ddb3.
   * - P3
     - Entering power-down near VDD pulled the held output 13 to 23 mV as tp fell.
     - a held tuning line moves at entry
     - The vref_hi clamp onto tp keeps M5 off without moving tp (Design failures, "Output
       step at power-down entry"). tp is not tied to a rail (Q1).
     - powerdown bench prints the step 5 us after pd rises at 0.1 V, mid-supply and
       VDD-0.1 V; own row pd_entry_step (at most 10 mV), 6.2 to 9.2 mV in the CI run of
       commit 3f6ddb3.
   * - P4
     - The start-up row passed with the start-up branch disabled, because the ramps never
       reach the floating source's dark state.
     - a required demonstration missing
     - The start-up bench adds a dark start: the supply ramps in 10 us with no ibias, which
       arrives 20 us later, and the buffer is judged from that moment. Its post refuses a
       run in which fa and fb are not at least 0.3 V off their running levels when ibias
       arrives. No corner holds the dark state without the branch, because the floating
       source's gates come from stacks that the bias feeds, so no fault of a branch that
       never fires is planted (Design failures, "No dark state held without the start-up
       branch"). startup_never_releases still covers a branch that never lets go.
     - startup row at every corner; tests/test_startup.py.
   * - P5
     - The wake rows never judged the level the output wakes to.
     - two rows pass a wrong wake
     - Each wake's code-0 error must end within the follow row's 5 mV, and each full-scale
       shift within 1 mV of the same code's shift before power-down; a wake that lands
       wrong takes the whole window as its wake time.
     - wake bench; tests/test_power_modes.py.
   * - P6
     - wake_post and powerdown_post had no tests, and startup_post never checked its
       record's length.
     - measurement code untested
     - Tests with a known answer, both orders, a factor of 2 and short or garbled records.
     - tests/test_power_modes.py; the start-up post's tests.
   * - P7
     - Documents named issue numbers and a path outside the project, carried curves from
       before power-down, and stale rows M1 and L4.
     - false or stale claims
     - Issue numbers and outside paths removed, curves re-run or captioned with their
       run, rows brought up to date, claims held to what was run.
     - this table, doc/curves.rst, the datasheet.
   * - P8
     - The model powers down with its wake time constant, so its held output drifts.
     - a shared-line simulation wrong
     - Not landed: the model's own work, held in signoff/pending (model-power-down).
     - signoff/pending.
   * - P9
     - The model's slow wake is not the trim state's: at code 0 the DAC injects nothing.
       It lacks the ready delay and its bias load is smaller than the macro's.
     - model wake 2.5 times too fast
     - Not landed: a ready delay with the output held off, from a block run with the whole
       bp_tail load (model-trim-state, corrected).
     - signoff/pending.
   * - P10
     - The model's output has no capacitance in power-down.
     - a sleeping buffer's load missing
     - Not landed: an off-state capacitance from an AC block run of ar_output
       (model-power-down).
     - signoff/pending.
   * - P11
     - Sign-off took 31.6 minutes on a clean clone against the 20-minute aim.
     - no room for the rail trims' benches
     - The loop bench and the model bench's transistor loop start once a corner (Q4), the
       model compares at the midpoints of its table and both ends (Q5), the trim readings
       of a sample and of the model's tester share one ngspice process, the handover
       bench steps at most 1 us, and the layout configuration's follower row has its own
       staircase on slow edges.
     - README CPU table: the CI run of commit 0a7c6bf took 19.5 minutes and 5,385 CPU
       seconds in the models configuration's benches, that of 3f6ddb3 16.8 minutes and
       4,757 CPU seconds.
   * - Q1
     - Holding tp at vdd in power-down turns M1 and M2 on from the pins, about 8 uA.
     - pd_current fails
     - tp is left free; the vref_hi clamp onto tp keeps M5 off.
     - powerdown bench.
   * - Q2
     - A precharge of gp and gn from dark, unequally fed stacks does not cure P1.
     - P1 not cured
     - Tried and dropped with four other release orders; CG cures the cause (P1).
     - wake bench, held wakes at every corner.
   * - Q3
     - A clamp to vdd alone leaves MB9 sinking before MRHT conducts.
     - P2 not cured
     - MB9 fed from bp_tail, vref_hi held on tp until rdy.
     - wake bench (vref_hi_min_v).
   * - Q4
     - Fewer levels alone cannot meet the time budget, because each level's start from
       zero costs most of its time.
     - CI aim missed
     - One start per corner: a transient walks the input through the later levels and
       each level's ac is held at the state the walk reached (Design failures, "Seeded
       loop levels"). The levels lie 50 mV apart in the handover windows and 0.1 V apart
       elsewhere.
     - README CPU table; tests/test_loop_levels.py.
   * - Q5
     - Comparing the model only at its own table levels misses the flattening between
       points.
     - model_agreement blind between points
     - The model bench compares at the midpoints of its table and both ends.
     - model bench.
