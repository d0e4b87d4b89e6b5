"""Loop-gain figures over the input levels, with each level's DC state checked."""

import re

import numpy as np

from bench_io import STATE_NODES, check_running, environment_number, print_cpu, run, run_dir
from anglerail.errors import MeasurementError
from anglerail.loopgain import unity_gain, worst_over_levels
from anglerail.spiceio import read_complex_sweep

LEVEL_NODES = ("out",) + STATE_NODES
_LEVEL = re.compile(r"^level (\d+) (\S+)((?: \S+){%d})\s*$" % len(LEVEL_NODES))


def level_lines(log):
    """Index, level and the node voltages of every `level` line in the log."""
    rows = []
    for line in log.splitlines():
        # ngspice quotes an echo that holds a vector
        line = line.strip().strip('"')
        if line.startswith("level "):
            match = _LEVEL.match(line)
            if not match:
                raise MeasurementError(f"run.log: unreadable level line {line!r}")
            try:
                level = float(match.group(2))
                values = [float(g) for g in match.group(3).split()]
            except ValueError:
                raise MeasurementError(f"run.log: unreadable level line {line!r}") from None
            if not np.isfinite([level] + values).all():
                raise MeasurementError(f"run.log: level line {line!r} holds a non-finite value")
            rows.append((int(match.group(1)), level, dict(zip(LEVEL_NODES, values))))
    if not rows:
        raise MeasurementError("run.log has no level lines; the sweep did not run")
    return rows


def report(entries, vdd, temp):
    """Check every level's DC state, then print the loop figures and the table.

    entries are (level, node voltages with out, frequency, loop gain), one a level.
    """
    levels, ugf, pm, dc_gain, states = [], [], [], [], []
    for level, v, freq, gain in entries:
        # A DC point that did not come up like the power-up one is not measured.
        if abs(v["out"] - level) > 10e-3:
            raise MeasurementError(
                f"level {level:.3f} V: output at {v['out']:.4f} V, the follower is not following")
        check_running(v, temp, f"level {level:.3f} V", any_level=True)
        try:
            unity, margin = unity_gain(freq, gain)
        except MeasurementError as exc:
            raise MeasurementError(f"level {level:.3f} V: {exc}") from None
        dc_gain.append(gain[0])
        levels.append(level)
        ugf.append(unity)
        pm.append(margin)
        states.append(v)

    # At mid-supply both tails must be at It and the floating source on its replicas.
    mid = int(np.argmin(np.abs(np.array(levels) - vdd / 2)))
    check_running(states[mid], temp, f"level {levels[mid]:.2f} V")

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
    top = np.array([v["fa"] - v["sf1"] for v in states])
    bottom = np.array([v["fb"] - v["sf3"] for v in states])
    print(f"fa_sf1_max_mv = {np.abs(top).max() * 1e3:.4g}")
    print(f"fb_sf3_max_mv = {np.abs(bottom).max() * 1e3:.4g}")
    print("level_v ugf_khz pm_deg vsg_swl_v vgs_swh_v fa_sf1_mv fb_sf3_mv")
    for level, unity, margin, v in zip(levels, ugf, pm, states):
        print("  {:.2f} {:.1f} {:.1f} {:.3f} {:.3f} {:.2f} {:.2f}".format(
            level, unity / 1e3, margin, vdd - v["swl"], v["swh"],
            (v["fa"] - v["sf1"]) * 1e3, (v["fb"] - v["sf3"]) * 1e3))


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    entries = []
    for index, level, v in level_lines(log):
        freq, gain = read_complex_sweep(folder / f"loop_{index}")
        entries.append((level, v, freq, gain))
    report(entries, environment_number("SIGNOFF_VDD"), environment_number("SIGNOFF_TEMP"))
    print_cpu(folder)


if __name__ == "__main__":
    run(main)
