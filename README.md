# angle-rail

angle-rail is a rail-to-rail class-AB unity-gain buffer, a hard macro for IHP SG13G2 built
from sg13_hv MOS only. It drives the varactor tuning voltage of a low-power synthesizer into
20 pF from a 3.0 to 3.6 V supply, from -40 to 85 C. Its unity-gain frequency stays within
1.6 to 1 while the input moves from 0.1 V to VDD-0.1 V, so the tuning loop settles the same
way on every channel. A 6-bit sign-magnitude current DAC trims the offset, and the tester
procedure that finds the code ships with the macro (`anglerail/trim.py`).

The circuit follows "A 3V Rail-to-Rail CMOS Operational Amplifier" (sections "Input stage"
and "Output stage") and keeps its device names M1 to M28 in the netlist comments.

```
          ibias  pd      trim5..trim0
              |   |           |
          +--------+     +-----------+
          | ar_bias|---->| ar_trimdac|--- sinks into nd1 or nd2 ---+
          +--------+     +-----------+                             |
             | tails, switch references, cascode biases             |
             v                                                      v
 inp --> +----------+  nd1 nd2  +----------------------------+  gp   +-----------+
 inm --> | ar_input |---------->| ar_summing                 |------>| ar_output |--> out
         | M1-M10   |  pd1 pd2  | M11-M24, M27-M28, start-up |  gn   | M25 M26   |
         +----------+---------->|                            |------>| CM1 CM2 CG|
                                +----------------------------+       +-----------+
```

The whole buffer and its trim DAC are drawn as one flat cell by `layout/angle_rail.py`
(`make layout`), from the kit's PCells placed in rows and wired from an explicit table of
nets and tracks: 180.6 by 196.7 um, 35,524 um2, DRC clean and LVS matched.

![The drawn macro](doc/layout.png)

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 0a7c6bf on 2026-12-26,
which ran `signoff run` on both configurations in 19.5 minutes: five corners, 20 mismatch
samples where a row has samples. Every transistor figure is of the extracted layout (C only).
The specification asks for the loop rows on the extracted layout and for the others on the
schematic or the transistors; the extraction holds every device of the schematic and its
wiring, so it is used for all of them. The model row compares the Verilog-A model, fitted
from the model bench's own block runs, with the extracted macro. `signoff/angle_rail.toml`
ends SIGNOFF OPEN, only on offset_trimmed_rails, the trim point near each rail that is
still to be built, and `signoff/angle_rail_layout.toml` ends SIGNOFF PASS. The datasheet
has the least, typical and greatest figure of each row, and the curves.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Supply current, input at mid-supply | at most 50 uA | 40.90 uA | tt | extracted |
| Unity-gain frequency, least | at least 500 kHz | 689.5 kHz | ss_hot | extracted |
| UGF ratio, 0.1 V to VDD-0.1 V | at most 1.6 | 1.203 | ff_hot | extracted |
| Phase margin, least | at least 50 deg | 62.72 deg | ff_hot | extracted |
| Offset after trim | at most 0.5 mV | 0.291 mV | tt sample 4 | extracted |
| Offset before trim (reported) | none | 10.19 mV | tt sample 10 | extracted |
| Settling of a 1 V step to 1 mV | at most 8 us | 1.30 us | ss_hot | extracted |
| Headroom to vdd, sourcing 50 uA | at most 150 mV | 4.05 mV | ss_hot | extracted |
| Headroom to vss, sinking 50 uA | at most 150 mV | 3.36 mV | ss_hot | extracted |
| Follower error, typical corner | at most 2 mV | 0.202 mV | tt | extracted |
| Follower error, every corner | at most 5 mV | 0.382 mV | ff_hot | extracted |
| Start-up, code 0, full scale and from the dark state | at most 50 us | 16.62 us | ss_cold, 10 us ramp | extracted |
| Supply current in power-down | at most 1 uA | 4.0 nA | ff_hot | extracted |
| Wake-up from power-down | at most 20 us | 13.04 us | ss_hot | extracted |
| Offset after trim at both rail points | at most 0.5 mV | not built, pending | | |
| Model against transistors, UGF | at most 15 % | 13.32 % | ff_hot | model and extracted |
| Trimmed offset drift, -40 to 85 C (stretch) | at most 1 mV | 0.333 mV | tt sample 20 | extracted |
| Offset step at the handover (stretch) | at most 2 mV | 2.91 mV, missed | tt sample 3 | extracted |
| Brown-out release (own row) | at most 2.8 V | 2.777 V | ss_hot | extracted |
| UGF ratio at 0.1 V, mid-supply and VDD-0.1 V (own row) | at most 1.6 | 1.053 | ss_cold | extracted |
| Out leakage in power-down, out at 0 V and VDD (own row) | at most 10 nA | 1.37 nA | ff_hot | extracted |
| Output excursion during a wake (own row) | at most 50 mV | 45.75 mV | ff_cold | extracted |
| Least voltage of tp over every wake (own row) | at least -0.3 V | 0.367 V | ff_hot | extracted |
| Output step at power-down entry (own row) | at most 10 mV | 9.2 mV | ff_cold | extracted |

Every limit above is the specification's, except the own rows, which are ours. The wake
rows cover wakes with the input held at 0.1 V, mid-supply and VDD-0.1 V, moved both ways,
after a 200 ns pulse and after a 1 us power-down, at code 0 and both signs of full scale,
and each wake must land where it left. We aimed at 25 mV for the excursion and 12 us for
the wake. A code-0 wake stays within about 25 mV at every corner, but a full-scale wake
steps by the trim shift while the DAC relights, so those aims are not met. The same CI run
passes DRC, LVS and the follower row on the extracted macro alone in
`signoff/angle_rail_layout.toml`, and catches the three planted faults. A start-up sense
device drawn with its source on the gate it senses fails the startup row. The three output
units of M10 drawn onto their own diode's drain fail the UGF ratio at 0.1 V, mid-supply and
VDD-0.1 V, the own row of the short loop_rails bench, at every corner. The P input pair
drawn in a vdd well fails LVS. Both circuit faults are patched into the schematic and the
layout alike. No corner holds the floating source's dark state without the start-up branch,
so no fault of a branch that never fires is planted (Design failures, "No dark state held
without the start-up branch"). Our own count of LU.b and the wide-metal spacing rules
(`layout/rules.py`) is not a figure of the circuit, so it is no signoff row: `make check`
runs it with `--strict` on the built GDS before the sign-off, and any violation fails CI.
It finds none. The crossing corners (sf, fs, fast and hot at 3.0 V, slow and cold at 3.6 V,
passives against transistors) are run outside CI by `make crossings`. Its last run, of
2026-12-25 on the extraction before power-down was added, met every row at every crossing,
with the least phase margin 63.9 deg (ff, 3.0 V, 85 C) and the highest brown-out release
2.726 V (ss and hot with the passives at bcs). It has not been run on the macro with
power-down.

The CI run took 19.5 minutes, within our aim of 20 minutes on 8 cores. The models
configuration's row checks took 743 s of the run and 5,385 CPU seconds between them, and
its planted faults 349 s. The CI run of commit 3f6ddb3, whose benches differ only in the
start-up and power-down decks, took 16.8 minutes and 4,757 CPU seconds, and the benches
that did not change took 10 to 15 % longer in the later run, so the margin to the aim is
small. Each bench's CPU seconds in that run, as the benches print them
(ngspice's own time for decks, the command's with its children for the command benches):

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Total |
|---|---|---|---|---|---|---|
| supply | 28 | | | | | 28 |
| loop | 80 | 80 | 77 | 91 | 89 | 417 |
| loop_rails | 18 | 18 | 17 | 20 | 17 | 90 |
| settle | 23 | 103 | 21 | 66 | 21 | 235 |
| swing | 6 | 77 | 4 | 86 | 4 | 177 |
| follow | 17 | 48 | 16 | 54 | 16 | 151 |
| startup, two ramps and the dark start | 10 runs of 31 to 163 | | | | | 954 |
| brownout | 65 | 75 | 64 | 81 | 70 | 355 |
| powerdown | 58 | 77 | 55 | 64 | 56 | 310 |
| wake | 207 | 213 | 196 | 216 | 187 | 1019 |
| model | 128 | 128 | 125 | 132 | 124 | 636 |
| trim, 20 samples at tt | 10 to 14 each | | | | | 230 |
| handover, 20 samples at tt | 11 to 27 each | | | | | 289 |
| drift, 20 samples at tt | 19 to 36 each | | | | | 492 |

The loop bench takes its first level, 0.1 V, from a 10 us transient that starts from zero.
One transient then walks the input through every later level, 2 us at each, and each later
level's ac holds every node at the voltage the walk reached there through a 1e15 H inductor,
a short at DC and about 63 Tohm at 10 mHz. The levels lie 50 mV apart in both handover
windows, from 0.3 V below vref_lo to 0.5 V above it and from 0.5 V below vref_hi to 0.3 V
above it, and 0.1 V apart elsewhere. The model bench compares the model with the macro at
both ends of its gm table and midway between its points, 26 levels, from the same walk,
and keeps the model's own figures on the 50 mV grid. Against the benches before this
change (commit 80de309, the extraction at every corner, `signoff sim` outside CI on
2026-12-26) the loop figures moved by at most 0.3 %:

| Corner | UGF least, kHz | UGF greatest, kHz | Ratio | PM least, deg | CPU s, loop bench |
|---|---|---|---|---|---|
| tt | 882.6 to 883.9 | 1034 to 1034 | 1.172 to 1.170 | 67.33 to 67.33 | 348.5 to 74.6 |
| ss_cold | 897.6 to 899.1 | 1046 to 1046 | 1.165 to 1.164 | 70.23 to 70.23 | 319.3 to 69.0 |
| ss_hot | 692.7 to 692.7 | 810.8 to 810.9 | 1.170 to 1.171 | 68.44 to 68.44 | 292.2 to 65.6 |
| ff_cold | 1148 to 1149 | 1355 to 1355 | 1.180 to 1.179 | 66.48 to 66.48 | 444.8 to 79.9 |
| ff_hot | 877.1 to 877.1 | 1048 to 1047 | 1.194 to 1.194 | 63.87 to 63.87 | 334.8 to 82.3 |

The model bench's ugf_error_pct moved by at most 0.39 % (ff_hot) and its pm_error_max_deg by
at most 0.97 % (ff_cold) in the same runs. The trim and drift benches read every code of a
sample in one ngspice session, and each reading after the first steps on from the running
transient after 50 us. Over 166 readings of the 20 samples at tt these matched a start from
zero within 2.0 uV, and within 0.39 uV away from full scale. The handover bench steps at most
1 us, which moved no stair by more than 0.08 uV, and the follower staircase of both
configurations has 2 us edges and a 2 us step limit, which moved no stair by more than
1.4 uV (all on the extraction, outside CI, 2026-12-26).

What is not built or not met yet stands in `signoff/pending`, which `make check` prints.

## Using it

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp | input | tuning voltage, 0 to VDD |
| inm | input | tied to out at the load (Kelvin sense) |
| out | output | 0.1 V to VDD-0.1 V into 20 pF, up to 50 uA either way |
| ibias | input | 2 uA into an on-chip NMOS diode, about 0.75 V; not counted in the supply current |
| trim5..trim0 | input | CMOS levels at VDD; trim5 is the sign, trim4..trim0 the magnitude; code 0 injects nothing |
| pd | input | CMOS level at VDD; high powers the buffer down and leaves out high-impedance |

With pd high every bias line and both output gates are clamped, so the buffer draws
nanoamperes besides the ibias current, and out floats on its load with nanoamperes of
leakage. Two buffers can therefore share one tuning line. A held output moves by the entry
step of the table when pd rises. When pd falls, the bias comes back first, and the output
stage is released on one edge once the tail bias carries half its current. CG, a small
capacitor on gn, makes both output gates reach their levels together, so a held output
stays within the excursion row. A kick recharges the trim DAC, so the output is back
within 1 mV of its trimmed level within the wake-up figure. At a full-scale code the output
steps by the trim shift, 15 to 20 mV, until the DAC is lit. The trim code is held by the
tester through power-down.

The tester procedure reads the output error at mid-supply for code 0 and takes the sign from
it, then finds the magnitude by successive approximation and checks the neighbouring codes.
An offset beyond full scale is reported as out of range with the full-scale code. On the
bench, `anglerail.trim.search` takes a function that sets a code and returns the error in
volts as the output less the input (out - inp). trim5 high lowers the output, so a positive
error takes sign 1. A function that returns inp - out needs `polarity=-1`, or every part
comes back out of range at full scale with its offset made worse. In CI the same function
reads one ngspice session per sample, the first code at a DC point and each later code
50 us after its trim pins change (`benches/trim.py`).

## Building and checking

    make              # the GDS, the model, then the whole circuit at tt, one bench at a time
    make layout       # build/layout/angle_rail.gds from layout/angle_rail.py
    make model        # build/model/angle_rail.osdi from model/angle_rail.va (OpenVAF)
    make check        # pytest, the GDS and its own rule counts, signoff run on both
                      # configurations in signoff/, then signoff/pending
    make crossings    # outside CI: the crossing corners, into doc/crossings.rst
    make layout-png   # doc/layout.png from the built GDS
    make datasheet    # outside CI: the datasheet's curves in doc/, their runs in doc/curves.rst

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice, OpenVAF, KLayout, Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `.ci/run` installs the Python packages
(numpy, scipy, pytest, matplotlib) and any missing apt packages, and calls `make check`.

An integrator takes these views:

| View | Where | Built by |
|---|---|---|
| Layout | build/layout/angle_rail.gds, cell angle_rail | `make layout` |
| Extracted netlist (C only) | build/extracted/angle_rail.spice | `signoff extract signoff/angle_rail_layout.toml` |
| Schematic netlist | circuit/angle_rail.spice and the five blocks it includes | hand-written |
| Behavioural model | model/angle_rail.va, compiled to build/model/angle_rail.osdi | `make model` |
| Model card for a corner | angle_rail.model in the model bench's run folder | `signoff sim signoff/angle_rail.toml model --corner CORNER` |

The model's parameters come from the model bench's own block runs at the corner it is given
(ar_input loaded by ar_summing for the gm table, the kit's cap_cmim, ar_output with the
20 pF load and with its clamps on, ar_bias waking, and the tester procedure on the macro),
never from the loop bench that it is compared with. The datasheet lists them. The model
takes pd through a bias state alone, so it wakes about twice as fast as the macro
(model_wake_us and transistor_wake_us of the model bench). At code 0 the DAC injects
nothing, so the gap is the macro's ready delay and its larger bias load, which the model
does not have yet, and the model powers down with its wake time constant and without an
off-state output capacitance (signoff/pending, model-trim-state and model-power-down).

The macro holds no synthesised logic: the trim pins drive inverters inside the DAC and
nothing is clocked. There is therefore no OpenROAD flow, no logic bench and no logic fault.

| Folder | Holds |
|---|---|
| circuit/ | one hand-written subcircuit a file, with the reason for each size |
| benches/ | the ngspice decks, their post scripts, the trim and drift commands, the crossing runs |
| anglerail/ | loop-gain, settling, offset, trim-search and model-fitting code |
| model/ | the Verilog-A model |
| layout/ | the layout script, its picture script and our own rule counts |
| signoff/ | both configurations, their locked limits and the pending list |
| tests/ | pytest, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its curves, the design review table, the design failures, the crossing runs |
