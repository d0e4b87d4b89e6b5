"""Tester procedure on one mismatch sample: untrimmed and trimmed offset, step and range."""

from bench_io import print_command_cpu, run
from dc_readings import Session
from anglerail.trim import search

# trim5 set sinks from the side that lowers the output, as a positive error needs
POLARITY = +1
FULL_SCALE = 31


def main():
    with Session("readings") as session:
        result = search(session.read, POLARITY)
        zero = session.read(0)
        spans = [abs(session.read(sign << 5 | FULL_SCALE) - zero) for sign in (0, 1)]

    print(f"offset_untrimmed_mv = {abs(result.untrimmed) * 1e3:.4g}")
    print(f"offset_trimmed_mv = {abs(result.trimmed) * 1e3:.4g}")
    print(f"trim_code = {result.code}")
    print(f"in_range = {int(result.in_range)}")
    print(f"readings = {result.readings}")
    print(f"step_mv = {min(spans) / FULL_SCALE * 1e3:.4g}")
    print(f"step_max_mv = {max(spans) / FULL_SCALE * 1e3:.4g}")
    print(f"range_mv = {min(spans) * 1e3:.4g}")
    print_command_cpu()


if __name__ == "__main__":
    run(main)
