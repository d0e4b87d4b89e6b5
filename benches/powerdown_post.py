"""Supply current at the end of each power-down, the leakage at out, and the entry step."""

import numpy as np

from bench_io import environment_number, print_cpu, rows, run, run_dir
from anglerail.errors import MeasurementError

CASES = ("input at mid-supply", "during a full slew", "pd high through the supply ramp",
         "out forced")


def entry_steps(found, vdd):
    """The held output's step and its largest move over the first 5 us of power-down.

    found holds `entry` lines of level, output as pd rises, output 5 us later, and the
    output's maximum and minimum between; they must cover 0.1 V, mid-supply and VDD-0.1 V
    once each. The step is the level the output is left at; the peak includes the dip of
    a few tens of nanoseconds while the tails and clamps switch.
    """
    expected = (0.1, vdd / 2, vdd - 0.1)
    levels = sorted(row[0] for row in found)
    if len(levels) != len(expected) or not np.allclose(levels, expected, atol=1e-3):
        raise MeasurementError(
            f"entry lines at {levels} V, expected 0.1 V, mid-supply and VDD-0.1 V")
    steps, peaks = {}, {}
    for level, held, end, high, low in found:
        if not (low <= held <= high and low <= end <= high):
            raise MeasurementError(
                f"entry at {level:.3g} V: levels {held:.6g} and {end:.6g} V outside "
                f"{low:.6g} to {high:.6g} V")
        steps[level] = abs(end - held)
        peaks[level] = max(high - held, held - low)
    order = sorted(steps)
    return [steps[level] for level in order], [peaks[level] for level in order]


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    found = rows(log, "case", 5)
    if [int(row[0]) for row in found] != list(range(len(CASES))):
        raise MeasurementError(f"run.log gives {len(found)} case lines out of order, expected 0 to 3")
    idd = [row[1] for row in found[:3]]
    leak = [abs(value) for value in found[3][3:5]]

    print(f"idd_ua = {max(idd):.4g}")
    for name, value in zip(("mid", "slew", "ramp"), idd):
        print(f"idd_{name}_ua = {value:.4g}")
    print(f"out_leak_na = {max(leak):.4g}")
    print(f"out_leak_low_na = {found[3][3]:.4g}")
    print(f"out_leak_high_na = {found[3][4]:.4g}")
    print(f"out_held_mid_v = {found[0][2]:.4g}")

    steps, peaks = entry_steps(rows(log, "entry", 5), environment_number("SIGNOFF_VDD"))
    for name, step, peak in zip(("low", "mid", "high"), steps, peaks):
        print(f"entry_step_{name}_mv = {step * 1e3:.4g}")
        print(f"entry_peak_{name}_mv = {peak * 1e3:.4g}")
    print(f"entry_step_mv = {max(steps) * 1e3:.4g}")
    print(f"entry_peak_mv = {max(peaks) * 1e3:.4g}")
    print_cpu(folder)


if __name__ == "__main__":
    run(main)
