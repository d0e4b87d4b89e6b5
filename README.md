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
         +----------+---------->|                            |------>| CM1 CM2   |
                                +----------------------------+       +-----------+
```

The whole buffer and its trim DAC are drawn as one flat cell by `layout/angle_rail.py`
(`make layout`), from the kit's PCells placed in rows and wired from an explicit table of
nets and tracks: 180.6 by 165.8 um, 29,943 um2, DRC clean and LVS matched.

![The drawn macro](doc/layout.png)

## Results

Every figure below comes from `.ci/run` on a clean clone of commit b41dabe on 2026-12-25,
which ran `signoff run` on both configurations in 28.2 minutes: five corners, 20 mismatch
samples where a row has samples. Every transistor figure is of the extracted layout (C only).
The specification asks for the loop rows on the extracted layout and for the others on the
schematic or the transistors; the extraction holds every device of the schematic and its
wiring, so it is used for all of them. The model row compares the Verilog-A model, fitted
from the model bench's own block runs, with the extracted macro. `signoff/angle_rail.toml`
ends SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) has the least, typical and greatest
figure of each row, and the curves.

| Row | Specification's limit | Worst figure | Where | View |
|---|---|---|---|---|
| Supply current, input at mid-supply | at most 50 uA | 40.08 uA | tt | extracted |
| Unity-gain frequency, least | at least 500 kHz | 692.6 kHz | ss_hot | extracted |
| UGF ratio, 0.1 V to VDD-0.1 V | at most 1.6 | 1.192 | ff_hot | extracted |
| Phase margin, least | at least 50 deg | 64.07 deg | ff_hot | extracted |
| Offset after trim | at most 0.5 mV | 0.292 mV | tt sample 10 | extracted |
| Offset before trim (reported) | none | 5.27 mV | tt, 20 samples | extracted |
| Settling of a 1 V step to 1 mV | at most 8 us | 1.275 us | ss_hot | extracted |
| Headroom to vdd, sourcing 50 uA | at most 150 mV | 4.05 mV | ss_hot | extracted |
| Headroom to vss, sinking 50 uA | at most 150 mV | 3.21 mV | ss_hot | extracted |
| Follower error, typical corner | at most 2 mV | 0.196 mV | tt | extracted |
| Follower error, every corner | at most 5 mV | 0.375 mV | ff_hot | extracted |
| Start-up, code 0 and full scale | at most 50 us | 14.6 us | ff_hot, 10 us ramp | extracted |
| Model against transistors, UGF | at most 15 % | 12.95 % | ff_hot, 3.5 V level | model and extracted |
| Trimmed offset drift, -40 to 85 C (stretch) | at most 1 mV | 0.206 mV | tt sample 18 | extracted |
| Offset step at the handover (stretch) | at most 2 mV | 2.36 mV, missed | tt sample 10 | extracted |
| Brown-out release (own row) | at most 2.8 V | 2.778 V | ss_hot | extracted |

The same CI run passes DRC, LVS and the follower row on the extracted macro alone in
`signoff/angle_rail_layout.toml`, and catches the three planted faults. A start-up sense
device drawn with its source on the gate it senses fails the startup row. The three output
units of M10 drawn onto their own diode's drain fail the UGF ratio at every corner (2.19 to
2.354), and the model bench follows them: run at tt on the patched commit 7d21927, its gm table
at 0.1 V fell from 15.8 to 7.7 uS.
The P input pair drawn in a vdd well fails LVS. Both circuit faults are patched into the
schematic and the layout alike. Our own count of LU.b and the wide-metal spacing rules
(`layout/rules.py`) is not a figure of the circuit, so it is no signoff row: `make check`
runs it with `--strict` on the built GDS before the sign-off, and any violation fails CI.
It finds none. The crossing corners
(sf, fs, fast and hot at 3.0 V, slow and cold at 3.6 V, passives against transistors) are
run outside CI by `make crossings`, which writes `doc/crossings.rst`. Its run of 2026-12-25
on the extraction met every row at every crossing, with the least phase margin 63.9 deg
(ff, 3.0 V, 85 C) and the highest brown-out release 2.726 V (ss and hot with the passives at
bcs).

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
leakage. Two buffers can therefore share one tuning line. When pd falls, the bias comes
back first, the output stage is released on one edge once the tail bias carries half its
current, and a kick recharges the trim DAC, so the output is back within 1 mV of its
trimmed level within the wake-up figure. The trim code is held by the tester through
power-down.

The tester procedure reads the output error at mid-supply for code 0 and takes the sign from
it, then finds the magnitude by successive approximation and checks the neighbouring codes.
An offset beyond full scale is reported as out of range with the full-scale code. On the
bench, `anglerail.trim.search` takes a function that sets a code and returns the measured
error in volts; in CI the same function runs an ngspice DC point (`benches/trim.py`).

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
20 pF load, and the tester procedure on the macro), never from the loop bench that it is
compared with. The datasheet (`doc/datasheet.rst`) lists them.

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
