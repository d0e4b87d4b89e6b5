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
            ibias        trim5..trim0
              |               |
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

## Results

Every figure below comes from the transistor schematic with estimated wire loads
(`signoff run signoff/angle_rail.toml` of 2026-12-25, five corners, 20 mismatch samples
where a row has samples). No layout and no model exist yet, so nothing here is extracted or
from the model.

| Row | Specification's limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Supply current, input at mid-supply | at most 50 uA | 40.07 uA | tt | schematic |
| Unity-gain frequency, least | at least 500 kHz | 692 kHz | ss_hot | schematic |
| UGF ratio, 0.1 V to VDD-0.1 V | at most 1.6 | 1.196 | ff_hot | schematic |
| Phase margin, least | at least 50 deg | 64.9 deg | ff_hot | schematic |
| Offset after trim | at most 0.5 mV | 0.333 mV | tt sample 8 | schematic |
| Offset before trim (reported) | none | 5.765 mV | tt, 20 samples | schematic |
| Settling of a 1 V step to 1 mV | at most 8 us | 1.25 us | ss_hot | schematic |
| Headroom to vdd, sourcing 50 uA | at most 150 mV | 4.1 mV | ss_hot | schematic |
| Headroom to vss, sinking 50 uA | at most 150 mV | 3.2 mV | ss_hot | schematic |
| Follower error, typical corner | at most 2 mV | 0.20 mV | tt | schematic |
| Follower error, every corner | at most 5 mV | 0.38 mV | ff_hot | schematic |
| Start-up after the supply ramp | at most 50 us | 0.27 us | ss_hot, 10 us ramp | schematic |
| Model against transistors, UGF | at most 15 % | not built | | |
| Trimmed offset drift, -40 to 85 C (stretch) | at most 1 mV | 0.23 mV | tt sample 2 | schematic |
| Offset step at the handover (stretch) | at most 2 mV | 2.06 mV, missed | tt sample 7 | schematic |

The same run gives a trim step of 0.46 to 0.69 mV and a trim range of 14.2 to 21.4 mV over
the 20 samples, and a slew of 1.35 to 1.46 V/us rising and 1.55 to 1.89 V/us falling. The
step spreads more than planned because the DAC master works from a small difference current
in a quarter-size replica pair, whose load mismatch adds directly to it.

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

The tester procedure reads the output error at mid-supply for code 0 and takes the sign from
it, then finds the magnitude by successive approximation and checks the neighbouring codes.
An offset beyond full scale is reported as out of range with the full-scale code. On the
bench, `anglerail.trim.search` takes a function that sets a code and returns the measured
error in volts; in CI the same function runs an ngspice DC point (`benches/trim.py`).

## Building and checking

    make            # the whole circuit at tt, one bench at a time
    make check      # pytest, then signoff run on signoff/angle_rail.toml, then signoff/pending

The project needs `signoff`, the sign-off command installed on the design machines, and
ngspice with the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `.ci/run` installs the Python packages (numpy, scipy, pytest,
matplotlib) and any missing apt packages, and calls `make check`.

| Folder | Holds |
|---|---|
| circuit/ | one hand-written subcircuit a file, with the reason for each size |
| benches/ | the ngspice decks, their post scripts and the trim and drift commands |
| anglerail/ | loop-gain, settling, offset and trim-search code |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and the design failures met so far |
