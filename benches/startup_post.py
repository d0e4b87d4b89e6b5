"""Start-up figures from the power-up transient."""

import numpy as np

from bench_io import FLOATING, TAIL, environment_number, read_vectors, run, run_dir
from anglerail.settling import held_from


def main():
    ramp = environment_number("SIGNOFF_RAMP_S")
    t, (v_in, v_out, floating, start_branch, tail_n, tail_p) = read_vectors(
        run_dir() / "startup", 6)

    conditions = {
        "output": np.abs(v_out - v_in) <= 10e-3,
        "floating source": np.abs(floating - FLOATING) <= 0.1 * FLOATING,
        "start-up branch": start_branch < 10e-9,
        "N tail": np.abs(tail_n - TAIL) <= 0.1 * TAIL,
        "P tail": np.abs(tail_p - TAIL) <= 0.1 * TAIL,
    }
    result = held_from(t, list(conditions.values()), ramp)

    print(f"settled_us = {result.time * 1e6:.4g}")
    for name, held in conditions.items():
        if not held[-1]:
            print(f"not settled at the end: {name}")
    print(f"final_error_mv = {(v_out[-1] - v_in[-1]) * 1e3:.4g}")
    print(f"final_floating_ua = {floating[-1] * 1e6:.4g}")
    print(f"final_start_branch_na = {start_branch[-1] * 1e9:.4g}")
    print(f"final_tail_n_ua = {tail_n[-1] * 1e6:.4g}")
    print(f"final_tail_p_ua = {tail_p[-1] * 1e6:.4g}")


if __name__ == "__main__":
    run(main)
