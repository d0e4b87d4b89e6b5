"""Wake-up time and output excursion of each wake, judged as the startup bench judges."""

import numpy as np

from bench_io import (
    environment_number, level_state, print_cpu, printed, read_vectors, run, run_dir,
    running_state)
from anglerail.errors import MeasurementError
from anglerail.settling import held_from
from startup_post import OUTPUT_TOL, REPLICA_TOL, UNIT_GATE_TOL, dac_lit

NAMES = ("src", "out", "ibias", "bp_tail", "fa", "sf1", "fb", "sf3", "su", "swl", "swh",
         "unit_gate")
CODES = ("code 0", "full scale")
WAKES = ("up", "down", "short")


def excursion(out, held, final):
    """How far out went beyond the span from its held level to its final level."""
    low, high = min(held, final), max(held, final)
    return max(float(out.max()) - high, low - float(out.min()), 0.0)


def conditions(v, temp, mid_supply):
    def near_end(x, tol):
        return np.abs(x - x[-1]) <= tol

    # Near a rail a switch holds its tail by design; at mid-supply both tails are at It.
    held = running_state(v, temp) if mid_supply else level_state(v, temp)
    held["output"] = near_end(v["out"], OUTPUT_TOL)
    held["floating source, top"] &= near_end(v["fa"] - v["sf1"], REPLICA_TOL)
    held["floating source, bottom"] &= near_end(v["fb"] - v["sf3"], REPLICA_TOL)
    held["trim DAC"] = near_end(v["unit_gate"], UNIT_GATE_TOL)
    return held


def wake(t, v, start, stop, temp, vdd):
    """Wake time from start and the excursion, for the window up to stop."""
    inside = (t >= start) & (t < stop)
    if inside.sum() < 10:
        raise MeasurementError(f"the record holds {inside.sum()} points from {start:.6g} s")
    part = {name: values[inside] for name, values in v.items()}
    final = part["src"][-1]
    held = conditions(part, temp, abs(final - vdd / 2) < 0.1)
    result = held_from(t[inside], list(held.values()), start)
    before = float(np.interp(start, t, v["out"]))
    failed = [name for name, state in held.items() if not state[-1]]
    return result.time, excursion(part["out"], before, part["out"][-1]), part["out"][-1], failed


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    starts = [printed(log, f"wake_{name}_s") for name in WAKES]
    window = printed(log, "window_s")
    temp = environment_number("SIGNOFF_TEMP")
    vdd = environment_number("SIGNOFF_VDD")
    # each window ends where the next power-down begins, the last with the record
    ends = [start + window for start in starts]
    stop = ends[-1]

    worst_time, worst_excursion = 0.0, 0.0
    finals = {}
    for index, code in enumerate(CODES):
        t, vectors = read_vectors(folder / f"wake_{index}", len(NAMES))
        if t[-1] < stop * (1 - 1e-6):
            raise MeasurementError(f"{code}: the record ends at {t[-1]:.6g} s, before {stop:.6g} s")
        v = dict(zip(NAMES, vectors))
        tag = code.replace(" ", "_")
        for name, start, end in zip(WAKES, starts, ends):
            time, kick, final, failed = wake(t, v, start, end, temp, vdd)
            for part in failed:
                print(f"{code}, wake {name}: not settled at the end: {part}")
            finals[(index, name)] = final
            worst_time = max(worst_time, time)
            worst_excursion = max(worst_excursion, kick)
            print(f"wake_{name}_{tag}_us = {time * 1e6:.4g}")
            print(f"excursion_{name}_{tag}_mv = {kick * 1e3:.4g}")

    for name, start, end in zip(WAKES, starts, ends):
        shift = finals[(1, name)] - finals[(0, name)]
        print(f"dac_shift_{name}_mv = {shift * 1e3:.4g}")
        if not dac_lit(finals[(0, name)], finals[(1, name)]):
            print(f"full scale, wake {name}: the trim DAC is dark")
            worst_time = max(worst_time, end - start)
    print(f"wake_us = {worst_time * 1e6:.4g}")
    print(f"excursion_mv = {worst_excursion * 1e3:.4g}")
    print_cpu(folder)


if __name__ == "__main__":
    run(main)
