"""Loop gain of the closed follower at a run of input levels, each started from the last."""

import re
import subprocess
from dataclasses import dataclass

import numpy as np

from bench_io import STATE_NODES, environment_number
from dc_readings import PLAIN_DECK, probe, setting, spiceinit
from anglerail.errors import MeasurementError
from anglerail.spiceio import read_complex_sweep, read_point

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

# Every later level starts where the last one ended. Newton can't hold this circuit's DC
# point even from the exact solution (out rings by about 10 mV), so it gets two
# iterations, in which the nodesets hold every node at the last level's voltages, and a
# 2 us transient with the new input then settles from there. 5 us moved no UGF by more
# than 0.02 % (loop bench, tt, extracted, 2026-12-26).
LATER_START = (".option gminsteps=0 srcsteps=0 keepopinfo itl1=2",
               "optran 1 0 0 40n 2u 0")

# nodes that a source in the deck sets
DRIVEN = {"vdd", "src", "trim", "pd"}

CIRCUIT = """
Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vpd pd 0 0
Vin src 0 {level:.6f}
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
    """Loop gain at one level after another, each deck seeded by the last one's state."""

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
        self.last = None
        self.count = 0
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder, settings=PLAIN_DECK)

    def deck(self, index, level):
        option, start = LATER_START if self.last else FIRST_START
        lines = [f"* angle-rail loop level {index}, {level:.6f} V",
                 f".include {self.header}", f".include {self.netlist}",
                 CIRCUIT.format(vdd=self.vdd, level=level, device=self.device, extra=self.extra)]
        if self.last:
            lines += [f".nodeset v({name})={value:.10g}" for name, value in self.last.items()
                      if "#" not in name and name not in DRIVEN]
        lines += [option, ".control", start, f"ac {self.sweep}",
                  "let gain = -v(out)/v(inm)", f"wrdata loop_{index} gain",
                  "setplot previous", f"print all > level_{index}.op", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def measure(self, level):
        index = self.count
        name = f"level_{index}"
        (self.folder / f"{name}.sp").write_text(self.deck(index, level))

        # ngspice's notes on stderr would split the printed lines, so they go to their own file
        log_path, notes_path = self.folder / f"{name}.log", self.folder / f"{name}.notes"
        with open(log_path, "w") as log, open(notes_path, "w") as notes:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                  stdout=log, stderr=notes)
        if done.returncode != 0:
            raise MeasurementError(f"level {level:.3f} V: ngspice exited with "
                                   f"{done.returncode}; see {notes_path}")
        for path in (log_path, notes_path):
            for line in path.read_text(errors="replace").splitlines():
                if re.search(r"\berror\b", line, re.IGNORECASE):
                    raise MeasurementError(f"{path}: {line.strip()}")

        required = ["out", "vdd#branch"] + list(self.probes.values())
        point = read_point(self.folder / f"{name}.op", required)
        freq, gain = read_complex_sweep(self.folder / f"loop_{index}")
        state = {node: point[self.probes[node]] for node in STATE_NODES}
        state["out"] = point["out"]
        self.last = point
        self.count += 1
        return Level(index, float(level), freq, gain, point, state, -point["vdd#branch"])
