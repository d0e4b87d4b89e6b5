"""Start-up figures from the two power-up transients, judged on node voltages."""

import numpy as np

from bench_io import environment_number, print_cpu, read_vectors, run, run_dir, running_state
from anglerail.settling import held_from

NAMES = ("vdd", "src", "out", "ibias", "bp_tail", "fa", "sf1", "fb", "sf3", "su",
         "swl", "swh", "unit_gate")
CODES = ("code 0", "full scale")

# settled: within these of the final values
OUTPUT_TOL = 1e-3
REPLICA_TOL = 2e-3
UNIT_GATE_TOL = 2e-3

# Full scale is 31 steps of about 0.5 mV. A full-scale run that ends less than this from
# code 0 has a dark DAC, however well it settled.
DAC_LIT = 10e-3

# At code 0 the output must end where a follower does: within the follow rows' 5 mV of
# the input. A run that settles elsewhere has not started up.
FOLLOW_ERROR = 5e-3


def dac_lit(out_zero, out_full):
    """Whether the full-scale run ended a full-scale shift away from the code-0 run."""
    return abs(out_full - out_zero) >= DAC_LIT


def follows(error):
    """Whether the code-0 run ended with the output following its input."""
    return abs(error) <= FOLLOW_ERROR


def conditions(v):
    def near_end(x, tol):
        return np.abs(x - x[-1]) <= tol

    held = running_state(v, environment_number("SIGNOFF_TEMP"))
    held["output"] = near_end(v["out"], OUTPUT_TOL)
    held["floating source, top"] &= near_end(v["fa"] - v["sf1"], REPLICA_TOL)
    held["floating source, bottom"] &= near_end(v["fb"] - v["sf3"], REPLICA_TOL)
    held["trim DAC"] = near_end(v["unit_gate"], UNIT_GATE_TOL)
    return held


def main():
    ramp = environment_number("SIGNOFF_RAMP_S")
    worst = 0.0
    final, errors = [], []
    for index, code in enumerate(CODES):
        t, vectors = read_vectors(run_dir() / f"startup_{index}", len(NAMES))
        v = dict(zip(NAMES, vectors))
        held = conditions(v)
        result = held_from(t, list(held.values()), ramp)
        worst = max(worst, result.time)
        final.append(v["out"][-1])

        tag = code.replace(" ", "_")
        print(f"settled_{tag}_us = {result.time * 1e6:.4g}")
        for name, state in held.items():
            if not state[-1]:
                print(f"{code}: not settled at the end: {name}")
        errors.append(v["out"][-1] - v["src"][-1])
        print(f"final_error_{tag}_mv = {errors[-1] * 1e3:.4g}")
        print(f"final_fa_sf1_{tag}_mv = {(v['fa'][-1] - v['sf1'][-1]) * 1e3:.4g}")
        print(f"final_fb_sf3_{tag}_mv = {(v['fb'][-1] - v['sf3'][-1]) * 1e3:.4g}")
        print(f"final_unit_gate_{tag}_v = {v['unit_gate'][-1]:.4g}")

    print(f"dac_shift_mv = {(final[1] - final[0]) * 1e3:.4g}")
    if not follows(errors[0]):
        print("code 0: the output does not follow the input")
        worst = max(worst, t[-1] - ramp)
    if not dac_lit(*final):
        print("full scale: the trim DAC is dark")
        worst = max(worst, t[-1] - ramp)
    print(f"settled_us = {worst * 1e6:.4g}")
    print_cpu(run_dir())


if __name__ == "__main__":
    run(main)
