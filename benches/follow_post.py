"""Follower error at the end of every stair, on the way up and on the way down."""

import numpy as np

from bench_io import printed, read_vectors, run, run_dir
from anglerail.errors import MeasurementError
from anglerail.offset import offset, worst_magnitude


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    count = int(printed(log, "steps"))
    dwell = printed(log, "dwell_s")
    t, (v_in, v_out) = read_vectors(folder / "follow", 2)
    if t[-1] < count * dwell * (1 - 1e-6):
        raise MeasurementError(f"record ends at {t[-1]:.6g} s, before the last stair")

    # read 50 ns before each edge
    ends = (np.arange(count) + 1) * dwell - 50e-9
    levels = np.interp(ends, t, v_in)
    errors = offset(np.interp(ends, t, v_out), levels)
    top = count // 2
    up, down = errors[:top + 1], errors[top:]

    print(f"error_max_mv = {worst_magnitude(errors) * 1e3:.4g}")
    print(f"error_up_max_mv = {worst_magnitude(up) * 1e3:.4g}")
    print(f"error_down_max_mv = {worst_magnitude(down) * 1e3:.4g}")
    hysteresis = up[::-1] - down
    print(f"hysteresis_max_mv = {worst_magnitude(hysteresis) * 1e3:.4g}")
    print("level_v error_up_mv error_down_mv")
    for level, e_up, e_down in zip(levels[:top + 1], up, down[::-1]):
        print(f"  {level:.2f} {e_up * 1e3:.3f} {e_down * 1e3:.3f}")


if __name__ == "__main__":
    run(main)
