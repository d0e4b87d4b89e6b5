"""Loop gain of the closed follower at a run of input levels, from one start at zero."""

import re
import subprocess
from dataclasses import dataclass

import numpy as np

from bench_io import STATE_NODES, environment_number
from dc_readings import PLAIN_DECK, probe, setting, spiceinit
from anglerail.errors import MeasurementError
from anglerail.spiceio import read_complex_sweep, read_point, read_wrdata

LEVEL_MARGIN = 0.1
FINE_STEP = 0.05
COARSE_STEP = 0.1

# Each switch hands its tail over from about WINDOW_OUT beyond its reference to
# WINDOW_IN on the mid-supply side, where the UGF peaks and the phase margin dips.
WINDOW_OUT = 0.3
WINDOW_IN = 0.5

# The first level starts from zero with the sources on, like a power-up. Newton and gmin
# stepping stall for minutes at the cold corners, so a 10 us transient finds the point.
FIRST_START = (".option noopiter gminsteps=0 srcsteps=0 keepopinfo",
               "optran 0 0 0 50n 10u 0")

# One transient then walks the input through every later level from the first level's
# state, DWELL at each, with 10 ns edges and the first level's 50 ns step at most. A 100 mV
# step settled within 1 us (walk at ss_cold, extracted, 2026-12-26).
DWELL = 2e-6
EDGE = 10e-9
STEP = 50e-9

# Each later level's ac holds every node at the voltage the walk reached through a 1e15 H
# inductor, a short for its operating point and 63 Tohm at 10 mHz. Seeding the ac's own
# operating point does not work: Newton fails even from the exact solution (out rings by
# 10 mV at tt and runs off to kilovolts at ss_cold), and a transient op started from
# nodesets, from .ic or after another analysis ended in the switch latch at ss_cold (loop
# decks on the extraction, 2026-12-26).
HOLD = 1e15

# nodes that a source in the deck sets, and inm, which Vinj ties to out
DRIVEN = {"vdd", "src", "trim", "pd"}
UNHELD = DRIVEN | {"inm"}

CIRCUIT = """
Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0
Vin src 0 {source}
Rin src inp 1k
{device}
Vinj inm out dc 0 ac 1
Cload out 0 20p
{extra}
"""


def handover_levels(vdd, vref_lo, vref_hi):
    """Levels from 0.1 V to VDD-0.1 V: 50 mV apart in both handover windows, 0.1 V elsewhere."""
    count = int(np.floor((vdd - 2 * LEVEL_MARGIN) / FINE_STEP + 1e-6))
    if count < 1:
        raise MeasurementError(f"supply {vdd:g} V leaves no input range")
    if not LEVEL_MARGIN < vref_lo < vref_hi < vdd - LEVEL_MARGIN:
        raise MeasurementError(
            f"vref_lo {vref_lo:.3f} V and vref_hi {vref_hi:.3f} V are not in order inside "
            f"0.1 V to {vdd - LEVEL_MARGIN:.2f} V")
    every = np.round(LEVEL_MARGIN + FINE_STEP * np.arange(count + 1), 6)
    coarse = np.arange(count + 1) % round(COARSE_STEP / FINE_STEP) == 0
    low = (every >= vref_lo - WINDOW_OUT) & (every <= vref_lo + WINDOW_IN)
    high = (every >= vref_hi - WINDOW_IN) & (every <= vref_hi + WINDOW_OUT)
    keep = coarse | low | high
    keep[-1] = True
    return every[keep]


def level_ends(data, count, dwell=DWELL):
    """Node voltages at the end of each level's dwell, from the walk linearised at dwell.

    Row 0 is the start and row k the end of level k, so the record must hold exactly
    count + 1 rows at multiples of the dwell.
    """
    if len(data) != count + 1:
        raise MeasurementError(f"{len(data)} rows for {count} levels and the start")
    times = dwell * np.arange(count + 1)
    if np.abs(data[:, 0] - times).max() > 1e-3 * dwell:
        k = int(np.argmax(np.abs(data[:, 0] - times)))
        raise MeasurementError(f"row {k} is at {data[k, 0]:.6g} s, not {times[k]:.6g} s")
    return data[1:, 1:]


@dataclass
class Level:
    index: int
    level: float
    freq: np.ndarray
    gain: np.ndarray
    point: dict
    state: dict
    supply: float

    def voltage(self, name):
        if name not in self.point:
            raise MeasurementError(f"level {self.level:.3f} V: the operating point has no {name}")
        return self.point[name]


class LevelRun:
    """Loop gain at the first level from a start at zero, then at every later level from
    the state that one transient reaches as it walks the input there."""

    def __init__(self, folder, device, sweep, extra=""):
        self.folder = folder
        self.device = device
        self.sweep = sweep
        self.extra = extra
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.vdd = environment_number("SIGNOFF_VDD")
        text = self.netlist.read_text(errors="replace")
        self.probes = {node: probe(text, node) for node in STATE_NODES}
        self.first = None
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder, settings=PLAIN_DECK)

    def circuit(self, source):
        return CIRCUIT.format(vdd=self.vdd, source=source, device=self.device, extra=self.extra)

    def lines(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}"]

    def ac_lines(self, index):
        return [f"ac {self.sweep}", "let gain = -v(out)/v(inm)", f"wrdata loop_{index} gain",
                "setplot previous", f"print all > level_{index}.op"]

    def simulate(self, name, lines, where):
        """Run one deck; fail on a bad exit or on any line that names an error."""
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")

        # ngspice's notes on stderr would split the printed lines, so they go to their own file
        log_path, notes_path = self.folder / f"{name}.log", self.folder / f"{name}.notes"
        with open(log_path, "w") as log, open(notes_path, "w") as notes:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                  stdout=log, stderr=notes)
        if done.returncode != 0:
            raise MeasurementError(f"{where}: ngspice exited with {done.returncode}; "
                                   f"see {notes_path}")
        for path in (log_path, notes_path):
            for line in path.read_text(errors="replace").splitlines():
                if re.search(r"\berror\b", line, re.IGNORECASE):
                    raise MeasurementError(f"{path}: {line.strip()}")

    def level(self, index, level):
        required = ["out", "vdd#branch"] + list(self.probes.values())
        point = read_point(self.folder / f"level_{index}.op", required)
        freq, gain = read_complex_sweep(self.folder / f"loop_{index}")
        state = {node: point[self.probes[node]] for node in STATE_NODES}
        state["out"] = point["out"]
        return Level(index, float(level), freq, gain, point, state, -point["vdd#branch"])

    def measure_first(self, level):
        """The first level, from a start at zero."""
        option, start = FIRST_START
        lines = self.lines(f"* angle-rail loop level 0, {level:.6f} V, started from zero")
        lines += [self.circuit(f"{level:.6f}"), option, ".control", start]
        lines += self.ac_lines(0) + [".endc"]
        self.simulate("level_0", lines, f"level {level:.3f} V")
        self.first = self.level(0, level)
        return self.first

    def walk(self, levels):
        """Node voltages at the end of each level's dwell, from one transient."""
        held = [name for name in self.first.point if "#" not in name and name not in UNHELD]
        steps = [f"0 {self.first.level:.6f}"]
        for index, level in enumerate(levels):
            steps.append(f"{index * DWELL + EDGE:.6g} {level:.6f}")
            steps.append(f"{(index + 1) * DWELL:.6g} {level:.6f}")
        lines = self.lines("* angle-rail loop levels, one transient through every level")
        lines += [self.circuit(f"pwl({' '.join(steps)})")]
        lines += [f".ic v({name})={self.first.point[name]:.10g}" for name in held]
        lines += [".option gminsteps=0 srcsteps=0", ".control",
                  "save " + " ".join(f"v({name})" for name in held),
                  f"tran {DWELL:.6g} {len(levels) * DWELL:.6g} 0 {STEP:.6g}", "linearize",
                  "set wr_singlescale", "set wr_vecnames",
                  "wrdata walk.dat " + " ".join(f"v({name})" for name in held), ".endc"]
        self.simulate("walk", lines, "the walk through the levels")

        path = self.folder / "walk.dat"
        try:
            ends = level_ends(read_wrdata(path, ncols=len(held) + 1), len(levels))
        except MeasurementError as exc:
            raise MeasurementError(f"{path}: {exc}") from None
        return [dict(zip(held, row)) for row in ends]

    def measure_rest(self, levels):
        """Every later level, held at the state that the walk reached there."""
        if self.first is None:
            raise MeasurementError("the later levels need the first level's state")
        results = []
        for index, (level, voltages) in enumerate(zip(levels, self.walk(levels)), 1):
            lines = self.lines(f"* angle-rail loop level {index}, {level:.6f} V, held")
            lines += [self.circuit(f"{level:.6f}")]
            for number, (name, value) in enumerate(voltages.items()):
                lines += [f"Lhold{number} {name} hold{number} {HOLD:g}",
                          f"Vhold{number} hold{number} 0 {value:.10g}"]
            lines += [".option gminsteps=0 srcsteps=0 keepopinfo", ".control"]
            lines += self.ac_lines(index) + [".endc"]
            self.simulate(f"level_{index}", lines, f"level {level:.3f} V")
            results.append(self.level(index, level))
        return results
