"""Offset step between the mid-supply offset and every other input level."""

import numpy as np

from bench_io import environment_number, print_cpu, run, run_dir, stair_errors
from anglerail.offset import step_across


def main():
    levels, errors = stair_errors(run_dir(), "handover")
    mid = environment_number("SIGNOFF_VDD") / 2

    print(f"offset_step_mv = {step_across(levels, errors, mid) * 1e3:.4g}")
    print(f"offset_low_mv = {errors[0] * 1e3:.4g}")
    print(f"offset_mid_mv = {errors[int(np.argmin(np.abs(levels - mid)))] * 1e3:.4g}")
    print(f"offset_high_mv = {errors[-1] * 1e3:.4g}")
    print_cpu(run_dir())


if __name__ == "__main__":
    run(main)
