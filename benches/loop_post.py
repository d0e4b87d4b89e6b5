"""Loop-gain figures over the input levels, with each level's DC state checked."""

import re

import numpy as np

from bench_io import FLOATING, IBIAS, environment_number, run, run_dir
from anglerail.errors import MeasurementError
from anglerail.loopgain import unity_gain, worst_over_levels
from anglerail.spiceio import read_complex_sweep

_LEVEL = re.compile(r"^level (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


def level_lines(log):
    rows = []
    for line in log.splitlines():
        if line.startswith("level "):
            match = _LEVEL.match(line)
            if not match:
                raise MeasurementError(f"run.log: unreadable level line {line!r}")
            try:
                values = [float(g) for g in match.groups()[1:]]
            except ValueError:
                raise MeasurementError(f"run.log: unreadable level line {line!r}") from None
            if not np.isfinite(values).all():
                raise MeasurementError(f"run.log: level line {line!r} holds a non-finite value")
            rows.append([int(match.group(1))] + values)
    if not rows:
        raise MeasurementError("run.log has no level lines; the sweep did not run")
    return rows


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    rows = level_lines(log)

    levels, ugf, pm, tails_n, tails_p, dc_gain = [], [], [], [], [], []
    for index, level, out_dc, tail_n, tail_p, floating in rows:
        # A DC point that did not come up like the power-up one is not measured.
        if abs(out_dc - level) > 10e-3:
            raise MeasurementError(
                f"level {level:.3f} V: output at {out_dc:.4f} V, the follower is not following")
        if abs(floating - FLOATING) > 0.2 * FLOATING:
            raise MeasurementError(
                f"level {level:.3f} V: floating current {floating * 1e6:.3f} uA, "
                "not the powered-up state")
        freq, gain = read_complex_sweep(folder / f"loop_{index}")
        unity, margin = unity_gain(freq, gain)
        dc_gain.append(gain[0])
        levels.append(level)
        ugf.append(unity)
        pm.append(margin)
        tails_n.append(tail_n)
        tails_p.append(tail_p)

    # Both current switches held on at mid-supply would show as tails far from It.
    mid = int(np.argmin(np.abs(np.array(levels) - environment_number("SIGNOFF_VDD") / 2)))
    for name, tail in (("N", tails_n[mid]), ("P", tails_p[mid])):
        if abs(tail - IBIAS) > 0.1 * IBIAS:
            raise MeasurementError(
                f"{name} tail carries {tail * 1e6:.3f} uA at {levels[mid]:.2f} V, not It; "
                "the current switches are not in their normal state")

    worst = worst_over_levels(levels, ugf, pm)
    print(f"ugf_min_khz = {worst.ugf_min / 1e3:.4g}")
    print(f"ugf_max_khz = {worst.ugf_max / 1e3:.4g}")
    print(f"ugf_ratio = {worst.ratio:.4g}")
    print(f"pm_min_deg = {worst.pm_min:.4g}")
    print(f"ugf_min_level_v = {worst.ugf_min_level:.3g}")
    print(f"ugf_max_level_v = {worst.ugf_max_level:.3g}")
    print(f"pm_min_level_v = {worst.pm_min_level:.3g}")
    dc_gain = np.array(dc_gain)
    print(f"dc_gain_min_db = {20 * np.log10(np.abs(dc_gain).min()):.4g}")
    # a negative DC loop gain is an open-loop pole in the right half plane
    print(f"dc_gain_negative_levels = {int((dc_gain.real < 0).sum())}")
    tails = np.array(tails_n) + np.array(tails_p)
    print(f"tail_sum_max_ua = {tails.max() * 1e6:.4g}")
    print(f"tail_sum_min_ua = {tails.min() * 1e6:.4g}")
    print("level_v ugf_khz pm_deg tail_n_ua tail_p_ua")
    for row in zip(levels, ugf, pm, tails_n, tails_p):
        print("  {:.2f} {:.1f} {:.1f} {:.3f} {:.3f}".format(
            row[0], row[1] / 1e3, row[2], row[3] * 1e6, row[4] * 1e6))


if __name__ == "__main__":
    run(main)
