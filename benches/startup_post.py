"""Start-up figures from the power-up transients and the dark start, judged on node voltages."""

import numpy as np

from bench_io import (environment_number, print_cpu, printed, read_vectors, run, run_dir,
                      running_state)
from anglerail.errors import MeasurementError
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

# When ibias arrives in the dark start, fa must sit at least this far above its running
# level and fb this far below, so that both mirrors are off by three decades or more.
# Otherwise the case does not start from the dark state and proves nothing.
DARK_OFFSET = 0.3


def dac_lit(out_zero, out_full):
    """Whether the full-scale run ended a full-scale shift away from the code-0 run."""
    return abs(out_full - out_zero) >= DAC_LIT


def follows(error):
    """Whether the code-0 run ended with the output following its input."""
    return abs(error) <= FOLLOW_ERROR


def gate_lit(unit_gate, lit):
    """Whether a unit gate ended at the level of a run whose DAC is known to be lit."""
    return abs(unit_gate - lit) <= UNIT_GATE_TOL


def read_record(path, stop):
    """Time and named vectors of one run, which must reach its stop time."""
    t, vectors = read_vectors(path, len(NAMES))
    if t[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: record ends at {t[-1]:.6g} s, before the "
                               f"run's stop time {stop:.6g} s")
    return t, dict(zip(NAMES, vectors))


def conditions(v, temp):
    def near_end(x, tol):
        return np.abs(x - x[-1]) <= tol

    held = running_state(v, temp)
    held["output"] = near_end(v["out"], OUTPUT_TOL)
    held["floating source, top"] &= near_end(v["fa"] - v["sf1"], REPLICA_TOL)
    held["floating source, bottom"] &= near_end(v["fb"] - v["sf3"], REPLICA_TOL)
    held["trim DAC"] = near_end(v["unit_gate"], UNIT_GATE_TOL)
    return held


def start(t, v, t_from, temp, tag, label):
    """Settled time of one start from t_from, printed with the run's final readings."""
    held = conditions(v, temp)
    result = held_from(t, list(held.values()), t_from)
    print(f"settled_{tag}_us = {result.time * 1e6:.4g}")
    for name, state in held.items():
        if not state[-1]:
            print(f"{label}: not settled at the end: {name}")
    error = v["out"][-1] - v["src"][-1]
    print(f"final_error_{tag}_mv = {error * 1e3:.4g}")
    print(f"final_fa_sf1_{tag}_mv = {(v['fa'][-1] - v['sf1'][-1]) * 1e3:.4g}")
    print(f"final_fb_sf3_{tag}_mv = {(v['fb'][-1] - v['sf3'][-1]) * 1e3:.4g}")
    print(f"final_unit_gate_{tag}_v = {v['unit_gate'][-1]:.4g}")
    return result.time, error


def dark_at(t, v, when):
    """Raise unless the floating source's mirrors were off at `when`."""
    fa = np.interp(when, t, v["fa"])
    fb = np.interp(when, t, v["fb"])
    print(f"dark_fa_above_mv = {(fa - v['fa'][-1]) * 1e3:.4g}")
    print(f"dark_fb_below_mv = {(v['fb'][-1] - fb) * 1e3:.4g}")
    if fa - v["fa"][-1] < DARK_OFFSET or v["fb"][-1] - fb < DARK_OFFSET:
        raise MeasurementError(
            f"the dark start was not dark when ibias arrived: fa {fa:.4f} V and fb "
            f"{fb:.4f} V against {v['fa'][-1]:.4f} V and {v['fb'][-1]:.4f} V running")


def judge(folder, ramp, temp):
    """Print every start's figures and return the worst settled time in seconds."""
    log = (folder / "run.log").read_text(errors="replace")
    worst = 0.0
    final, errors, gates = [], [], []
    for index, code in enumerate(CODES):
        t, v = read_record(folder / f"startup_{index}", printed(log, f"stop_time_{index}"))
        settled, error = start(t, v, ramp, temp, code.replace(" ", "_"), code)
        worst = max(worst, settled)
        final.append(v["out"][-1])
        errors.append(error)
        gates.append(v["unit_gate"][-1])

    print(f"dac_shift_mv = {(final[1] - final[0]) * 1e3:.4g}")
    if not follows(errors[0]):
        print("code 0: the output does not follow the input")
        worst = max(worst, t[-1] - ramp)
    if not dac_lit(*final):
        print("full scale: the trim DAC is dark")
        worst = max(worst, t[-1] - ramp)

    # The dark start runs at code 0, where a dark DAC moves nothing but its unit gate, so
    # that gate must end where the full-scale run's lit one did.
    if printed(log, "dark_start"):
        bias = printed(log, "bias_time")
        t, v = read_record(folder / "startup_dark", printed(log, "stop_time_dark"))
        dark_at(t, v, bias)
        settled, error = start(t, v, bias, temp, "dark", "dark start")
        worst = max(worst, settled)
        if not follows(error):
            print("dark start: the output does not follow the input")
            worst = max(worst, t[-1] - bias)
        if not gate_lit(v["unit_gate"][-1], gates[1]):
            print("dark start: the trim DAC is dark")
            worst = max(worst, t[-1] - bias)

    print(f"settled_us = {worst * 1e6:.4g}")
    return worst


def main():
    folder = run_dir()
    judge(folder, environment_number("SIGNOFF_RAMP_S"), environment_number("SIGNOFF_TEMP"))
    print_cpu(folder)


if __name__ == "__main__":
    run(main)
