angle-rail datasheet
====================

angle-rail is a rail-to-rail class-AB unity-gain buffer for IHP SG13G2, built from sg13_hv
MOS only and delivered as one drawn hard macro (cell ``angle_rail``, 180.6 by 196.7 um). It
drives the varactor tuning voltage of a synthesizer into 20 pF. Two complementary input
pairs with 1:3 current switches keep gm_total within 1.2 to 1 from 0.1 V to VDD-0.1 V
(14.7 to 17.5 uS at tt in the model bench's table, CI run of commit 3f6ddb3), so the
unity-gain frequency stays within 1.6 to 1 over the input range and the tuning loop settles
the same way on every channel. A folded-cascode summing circuit with a floating class-AB
control drives the common-source output pair M25 and M26, compensated by two 1.25 pF MIM
capacitors, with a 0.17 pF MIM capacitor (CG) on gn that evens out the gates' charge at a
wake. A 6-bit sign-magnitude current DAC trims the offset, and the tester procedure
that finds its code ships with the macro.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, one domain
   * - inp
     - input
     - tuning voltage, 0 to VDD
   * - inm
     - input
     - tied to out at the load (Kelvin sense)
   * - out
     - output
     - 0.1 V to VDD-0.1 V into 20 pF, up to 50 uA either way
   * - ibias
     - input
     - 2 uA into an on-chip NMOS diode; not counted in the supply current
   * - trim5..trim0
     - input
     - CMOS levels at VDD; trim5 is the sign, trim4..trim0 the magnitude; code 0 injects
       nothing
   * - pd
     - input
     - CMOS level at VDD; high powers the buffer down with out high-impedance

Operating range
---------------

The macro is specified from 3.0 to 3.6 V and from -40 to 85 C. The five corners below are
the ones that every row is held to: tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, -40 and
85 C) and ff_cold and ff_hot (3.6 V, -40 and 85 C), with the passives at their matching
extremes. The crossings sf and fs, and fast silicon at 3.0 V, were run outside CI on the
extraction and are recorded in the Crossing runs.

Normal operation
----------------

Connect inm to out at the load, feed 2 uA into ibias and hold the trim pins at the code
found by the tester procedure. The output follows inp within the follower error of the
table and settles a 1 V step to 1 mV within its settling figure. In the CI run of commit
3f6ddb3 the model bench put the slew at 1.37 V/us (ss_hot) to 1.81 V/us (ff_cold) while
both pairs work, 1.58 V/us at tt. After power-up the buffer, its floating current source
and the trim DAC are running within the start-up figure of the table.

The tester procedure reads the output error at mid-supply for code 0, takes the sign from
it, finds the magnitude by successive approximation and checks the neighbouring codes. An
offset beyond the 31-step full scale is reported as out of range with the full-scale code.
The same run read a trim step of 0.575 mV at tt, 0.51 mV at ff_cold and 0.64 mV at
ss_hot, equal for both signs within 0.3 uV. The procedure is ``anglerail.trim.search``,
which takes a function that sets a code and returns the error in volts as the output less
the input (out - inp). trim5 high lowers the output and trim5 low raises it, so a positive
error takes sign 1. A function that returns inp - out must be passed with
``polarity=-1``, because the default reads it the wrong way round and reports every part
out of range at full scale with its offset made worse.

Power-down
----------

pd high powers the buffer down. The ibias current keeps flowing into its diode, so the
source that feeds it needs no switching, but every gate line that the diode fed is cut
from it and pulled to its off rail. gp is pulled to vdd and gn to vss, so M25 and M26 are
off and out is high-impedance, and two buffers can share one tuning line. The class-AB
control and the trim DAC's unit gates are clamped as well, so no stack is left to decay
slowly. The wake bench's longest power-down is 100 us, and the review of the power-down
landing woke the schematic after 1 ms at ss_cold in 10.98 us. Longer power-downs have not
been run. The supply current and the leakage at out in power-down are rows of the table,
read after 200 us of power-down, after a power-down that began in a full slew, and with pd
high while the supply ramps. The P pair's tail and well (tp) are left free, and vref_hi is
held on tp, so the held output moves only by the entry step of the table when pd rises.

When pd falls, the bias comes back first (tau_wake in the model's table). The output clamps and the
class-AB control clamps let go together, on one edge, once a copy of the tail bias
carries about half its current. The DAC's kick, armed through power-down, recharges the
unit gates until the sensed unit current passes half its final value, and the master
current settles them from there. The wake-up row is the time from pd falling until the
output stays within 1 mV of its final value with the floating source, the start-up
branch, both tails and the DAC running, judged as start-up is. Each wake must also land
where it should: the code-0 output within 5 mV of its input, and a full-scale code's shift
within 1 mV of its shift before the power-down. The wake bench wakes with the input held at
0.1 V, mid-supply and VDD-0.1 V, moved up through a 10 us power-down and down through a
100 us one, after a 200 ns pd pulse and after a 1 us power-down, at code 0 and at both
signs of full scale. CG, a small capacitor on gn, makes gp and gn come back together, so
a held output stays within the excursion row. At a full-scale code the output still steps
by the trim shift while the DAC relights.

Figures
-------

Every row of the specification is in the table, with the least, typical and greatest figure
over the five corners (or over the 20 mismatch samples at tt where a row has samples), the
netlist that made it, and its status. "Extracted" is the extraction of the drawn macro (C
only). The model row compares the Verilog-A model, whose parameters come from block runs of
the schematic blocks, with the extracted macro. A stretch row is printed and gates nothing.
A pending row is listed in ``signoff/pending`` with its reason.

.. include:: results.rst

The handover offset step is a stretch row and is missed. Three of the 20 samples are over
2 mV, the worst 2.91 mV at tt sample 3 (CI run of commit 3f6ddb3, with the same circuit and
handover bench as the table's run). The cure, a second trim point near each rail, is later
work.

Curves
------

The curves are drawn from simulations of the extracted macro by ``make datasheet``. The run
behind each curve, its corners and its figures are listed in ``doc/curves.rst``.

.. figure:: ugf_pm.png

   Unity-gain frequency and phase margin against input level, extracted macro and model,
   at the five corners.

.. figure:: step.png

   A 1 V step rising and falling about mid-supply, 20 pF load.

.. figure:: swing_load.png

   Output headroom to each rail against load current.

.. figure:: offset_trim.png

   Offset before and after trim over 20 mismatch samples at tt.

.. figure:: noise.png

   Output noise density at mid-supply, from ngspice's small-signal .noise analysis.

.. figure:: psrr.png

   Supply rejection against frequency, input at mid-supply.

.. figure:: wake.png

   Output through a held wake at VDD-0.1 V, an upward and a downward wake at the full-scale
   code, from pd falling.

.. figure:: layout.png

   The drawn macro.

Model
-----

``model/angle_rail.va`` is a behavioural model with the macro's pins, compiled by OpenVAF
(``make model`` builds ``build/model/angle_rail.osdi``). A tanh-limited transconductor whose
gm follows a 25-point table against input level drives a Miller integrator of CM1 + CM2,
followed by a second pole and soft rails with a source and sink resistance. The slew
current is limited separately in each direction, and the offset is offset0 plus the trim
code times the step measured for each sign. pd drives a bias state b with
tau_wake db/dt = 1 - pd - b, and the transconductor, the output conductance and the supply
current scale with b. With b near 0 the output carries only the leakage measured on
ar_output with its gates clamped, and the integrator follows the held output, so a wake
starts from there. The model has no ready delay yet and its bias state comes from a block
run with less load than the macro's bp_tail, so it wakes about twice as fast as the macro,
and it powers down with its wake time constant (signoff/pending). It is continuous-time
throughout.

The model bench (``benches/model.py``) makes the model card for a corner from its own block
runs and writes it as ``angle_rail.model`` in its run folder. Its parameters are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - level_lo, level_step, gm_00..gm_24
     - gm_total against input level
     - ar_bias and ar_input loaded by ar_summing, differential AC at each table level
   * - cc
     - CM1 + CM2
     - the kit's cap_cmim at the drawn size
   * - fp2
     - second pole
     - ar_output driven by a current into its gates, 20 pF load, one pole and one zero
       fitted
   * - isat_rise, isat_fall
     - slew current each way
     - the summing circuit's output current with the input overdriven by 0.4 V
   * - offset0, shift_clear, shift_set
     - error at code 0 and per step for each sign
     - the tester procedure on the macro
   * - r_source, r_sink
     - resistance to each rail at full drive
     - ar_output with its gates at the far rail, 10 mV from the rail
   * - idd
     - supply current
     - the macro's operating point at mid-supply
   * - tau_wake
     - bias state's time constant after pd falls
     - ar_bias waking, the time for a copy of the PMOS tail to reach 1 - 1/e of its
       current
   * - i_off_low, i_off_high
     - current into out when powered down, out at vss and at vdd
     - ar_output with its clamps on, out held by a source

The model does not show the floating-current limit on one slew direction near a rail, the
summing mirror's doublet (its phase margin reads up to 7.9 to 9.7 degrees high over the
five corners in the CI run of commit 3f6ddb3), noise or supply rejection. In that run its
unity-gain frequency read 3 to 9% high between the end levels and up to 13.3% high at the
levels 0.1 V from a rail, where the output devices leave saturation and the second pole
moves in. It serves for loop settling and for long records that the transistors would take
hours to run.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Built by
   * - Layout
     - build/layout/angle_rail.gds, cell angle_rail
     - ``make layout``
   * - Extracted netlist (C only)
     - build/extracted/angle_rail.spice
     - ``signoff extract signoff/angle_rail_layout.toml``
   * - Schematic netlist
     - circuit/angle_rail.spice and the five blocks it includes
     - hand-written
   * - Behavioural model
     - model/angle_rail.va, compiled to build/model/angle_rail.osdi; a model card per corner
       from ``signoff sim signoff/angle_rail.toml model --corner CORNER``
     - ``make model``

The macro holds no synthesised logic. The trim pins drive inverters inside the DAC and
nothing is clocked, so there is no logic flow and no logic fault to plant.
