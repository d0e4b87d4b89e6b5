"""Supply at which both tails are back at It, on the first ramp and after the dip."""

import numpy as np

from bench_io import (
    environment_number, print_cpu, printed, read_vectors, run, run_dir, tails_at_it)
from anglerail.errors import MeasurementError

NAMES = ("vdd", "ibias", "bp_tail", "swl", "swh")


def release(vdd, tails_ok, segment, name):
    """Highest supply on a rising segment at which the tails are not yet at It."""
    up = vdd[segment]
    ok = tails_ok[segment]
    if not ok[-1]:
        raise MeasurementError(f"{name}: the tails are not at It at the top of the ramp")
    failed = np.flatnonzero(~ok)
    if failed.size == 0:
        return float(up[0])
    return float(up[failed].max())


def main():
    folder = run_dir()
    ramp = printed((folder / "run.log").read_text(errors="replace"), "ramp_s")
    t, vectors = read_vectors(folder / "brownout", len(NAMES))
    v = dict(zip(NAMES, vectors))
    if t[-1] < 3 * ramp:
        raise MeasurementError(f"record ends at {t[-1]:.6g} s, before the second ramp is done")

    tails = tails_at_it(v, environment_number("SIGNOFF_TEMP"))
    tails_ok = tails["N tail"] & tails["P tail"]
    first = (t <= ramp)
    down = (t > ramp) & (t <= 2 * ramp)
    again = (t > 2 * ramp) & (t <= 3 * ramp)

    release_first = release(v["vdd"], tails_ok, first, "first ramp")
    release_again = release(v["vdd"], tails_ok, again, "ramp after the dip")
    lost = np.flatnonzero(~tails_ok[down])
    dropout = float(v["vdd"][down][lost].max()) if lost.size else float(v["vdd"][down].min())

    print(f"release_first_v = {release_first:.4g}")
    print(f"release_after_dip_v = {release_again:.4g}")
    print(f"dropout_v = {dropout:.4g}")
    print(f"release_v = {max(release_first, release_again):.4g}")
    print_cpu(run_dir())


if __name__ == "__main__":
    run(main)
