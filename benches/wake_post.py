"""Wake-up time and output excursion of each wake, and where each wake lands."""

import numpy as np

from bench_io import (
    environment_number, level_state, print_cpu, printed, read_vectors, run, run_dir,
    running_state)
from anglerail.errors import MeasurementError
from anglerail.settling import held_from
from startup_post import FOLLOW_ERROR, OUTPUT_TOL, REPLICA_TOL, UNIT_GATE_TOL, dac_lit

NAMES = ("src", "out", "ibias", "bp_tail", "fa", "sf1", "fb", "sf3", "su", "swl", "swh",
         "unit_gate", "tp", "vref_hi", "vref_lo")
CODES = ("code 0", "full scale", "full scale, sign set")

# each wake and the reading before power-down at the level where it ends
WAKES = {
    "held_low": "before_low", "held_high": "before_high", "down": "before_low",
    "up": "before_high", "held_mid": "before_mid", "pulse": "before_mid",
    "short": "before_low",
}
BEFORE = ("before_low", "before_high", "before_mid")

# A full-scale code must shift the output after a wake as it did before the power-down.
SHIFT_TOL = 1e-3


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
    """Wake time from start, excursion, final output and input, and what had not settled."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise MeasurementError(f"the record holds {inside.sum()} points from {start:.6g} s")
    part = {name: values[inside] for name, values in v.items()}
    final = part["src"][-1]
    held = conditions(part, temp, abs(final - vdd / 2) < 0.1)
    result = held_from(t[inside], list(held.values()), start)
    before = float(np.interp(start, t, v["out"]))
    failed = [name for name, state in held.items() if not state[-1]]
    kick = excursion(part["out"], before, part["out"][-1])
    return result.time, kick, part["out"][-1], part["src"][-1], failed


def landing(errors, finals, befores):
    """Where the wakes landed: each wake's faults, by name.

    errors[wake] is the code-0 follower error at the end of the wake; finals[(code, wake)]
    and befores[(code, reading)] are output levels, code 0 being the unshifted one.
    """
    faults = {}
    for name, reading in WAKES.items():
        found = []
        if abs(errors[name]) > FOLLOW_ERROR:
            found.append(f"code 0 ends {errors[name] * 1e3:.3g} mV from its input")
        for code in range(1, len(CODES)):
            after = finals[(code, name)] - finals[(0, name)]
            before = befores[(code, reading)] - befores[(0, reading)]
            if not dac_lit(finals[(0, name)], finals[(code, name)]):
                found.append(f"{CODES[code]}: the trim DAC is dark")
            elif abs(after - before) > SHIFT_TOL:
                found.append(f"{CODES[code]}: shift {after * 1e3:.4g} mV after the wake, "
                             f"{before * 1e3:.4g} mV before")
        if found:
            faults[name] = found
    return faults


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    starts = {name: printed(log, f"{name}_s") for name in WAKES}
    readings = {name: printed(log, f"{name}_s") for name in BEFORE}
    window = printed(log, "window_s")
    temp = environment_number("SIGNOFF_TEMP")
    vdd = environment_number("SIGNOFF_VDD")
    stop = max(starts.values()) + window

    worst_time, worst_excursion = 0.0, 0.0
    least_tp, least_vref_hi, most_vref_lo = np.inf, np.inf, -np.inf
    finals, befores, errors = {}, {}, {}
    for index, code in enumerate(CODES):
        t, vectors = read_vectors(folder / f"wake_{index}", len(NAMES))
        if t[-1] < stop * (1 - 1e-6):
            raise MeasurementError(f"{code}: the record ends at {t[-1]:.6g} s, before {stop:.6g} s")
        v = dict(zip(NAMES, vectors))
        tag = code.replace(", ", "_").replace(" ", "_")
        # each reading 100 ns before pd rises, on the settled output
        for name, start in readings.items():
            befores[(index, name)] = float(np.interp(start - 100e-9, t, v["out"]))
        for name, start in starts.items():
            time, kick, final, level, failed = wake(t, v, start, start + window, temp, vdd)
            for part in failed:
                print(f"{code}, wake {name}: not settled at the end: {part}")
            finals[(index, name)] = final
            if index == 0:
                errors[name] = final - level
            worst_time = max(worst_time, time)
            worst_excursion = max(worst_excursion, kick)
            print(f"wake_{name}_{tag}_us = {time * 1e6:.4g}")
            print(f"excursion_{name}_{tag}_mv = {kick * 1e3:.4g}")
            inside = (t >= start) & (t <= start + window)
            least_tp = min(least_tp, float(v["tp"][inside].min()))
            least_vref_hi = min(least_vref_hi, float(v["vref_hi"][inside].min()))
            most_vref_lo = max(most_vref_lo, float(v["vref_lo"][inside].max()))

    for name in WAKES:
        print(f"error_{name}_mv = {errors[name] * 1e3:.4g}")
        for code in range(1, len(CODES)):
            shift = finals[(code, name)] - finals[(0, name)]
            print(f"shift_{name}_{code}_mv = {shift * 1e3:.4g}")
    for name, found in landing(errors, finals, befores).items():
        for fault in found:
            print(f"wake {name} lands wrong: {fault}")
        worst_time = max(worst_time, window)
    print(f"wake_us = {worst_time * 1e6:.4g}")
    print(f"excursion_mv = {worst_excursion * 1e3:.4g}")
    print(f"tp_min_v = {least_tp:.4g}")
    print(f"vref_hi_min_v = {least_vref_hi:.4g}")
    print(f"vref_lo_max_v = {most_vref_lo:.4g}")
    print_cpu(folder)


if __name__ == "__main__":
    run(main)
