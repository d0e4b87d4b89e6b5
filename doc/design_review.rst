Design review
=============

The plan of angle-rail was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and the locked limits. Each finding below has its
failing case, how bad it is, what was done, and the bench or test that covers it. A second
review of the plan added C1. Findings that need the drawn layout or the Verilog-A model are
covered once those exist, and stand in ``signoff/pending`` until then.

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
     - loop bench prints both tail currents at every level and corner (4 It reached at
       both ends).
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
     - Model parameters from block runs of ar_input and ar_output at the same corner.
     - model bench and the planted 1:2 mirror fault; not built yet (pending).
   * - R6
     - A start-up branch that never lets go, or a floating source at low current, still
       lets the output reach mid-supply.
     - start-up unproven
     - settled_us counts the output within 10 mV, the floating current within 10 % of
       1.5 ibias, the start-up branch below 10 nA, and both tails within 10 % of It.
     - startup bench at every corner and both ramps; the planted fault (start-up never
       releases) is not built yet (pending).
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
