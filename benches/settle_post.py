"""Settling and slew of the rising and falling steps."""

from bench_io import print_cpu, read_vectors, run, run_dir
from anglerail.errors import MeasurementError
from anglerail.settling import settling_time, slew_rate

RISE, FALL, END = 20e-6, 40e-6, 60e-6
TOLERANCE = 1e-3


def edge(t, v_out, start, stop, v_from):
    window = (t >= start - 1e-6) & (t <= stop)
    t, v = t[window], v_out[window]
    final = v[-1]
    result = settling_time(t, v, start, TOLERANCE, final)
    if not result.settled:
        raise MeasurementError(f"step at {start * 1e6:.0f} us does not settle within 1 mV")
    return result.time, slew_rate(t, v, start, v_from, final), final


def main():
    t, (v_in, v_out) = read_vectors(run_dir() / "settle", 2)
    before = v_out[t < RISE][-1]
    rise_time, rise_slew, high = edge(t, v_out, RISE, FALL, before)
    fall_time, fall_slew, _ = edge(t, v_out, FALL, END, high)

    print(f"settle_us = {max(rise_time, fall_time) * 1e6:.4g}")
    print(f"settle_rise_us = {rise_time * 1e6:.4g}")
    print(f"settle_fall_us = {fall_time * 1e6:.4g}")
    print(f"slew_rise_v_per_us = {rise_slew * 1e-6:.4g}")
    print(f"slew_fall_v_per_us = {fall_slew * 1e-6:.4g}")
    print_cpu(run_dir())


if __name__ == "__main__":
    run(main)
