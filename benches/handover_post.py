"""Offset step between the mid-supply offset and every other input level."""

import numpy as np

from bench_io import environment_number, printed, read_vectors, run, run_dir
from anglerail.errors import MeasurementError
from anglerail.offset import offset, step_across


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    count = int(printed(log, "steps"))
    dwell = printed(log, "dwell_s")
    t, (v_in, v_out) = read_vectors(folder / "handover", 2)
    if t[-1] < count * dwell * (1 - 1e-6):
        raise MeasurementError(f"record ends at {t[-1]:.6g} s, before the last stair")

    ends = (np.arange(count) + 1) * dwell - 50e-9
    levels = np.interp(ends, t, v_in)
    errors = offset(np.interp(ends, t, v_out), levels)
    mid = environment_number("SIGNOFF_VDD") / 2

    print(f"offset_step_mv = {step_across(levels, errors, mid) * 1e3:.4g}")
    print(f"offset_low_mv = {errors[0] * 1e3:.4g}")
    print(f"offset_mid_mv = {errors[int(np.argmin(np.abs(levels - mid)))] * 1e3:.4g}")
    print(f"offset_high_mv = {errors[-1] * 1e3:.4g}")


if __name__ == "__main__":
    run(main)
