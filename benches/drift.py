"""Trimmed offset at -40 C and 85 C against 27 C, on one mismatch sample."""

from functools import lru_cache

from bench_io import print_command_cpu, run
from dc_readings import read_error
from anglerail.trim import search
from trim import POLARITY

TRIM_TEMP = 27
TEMPS = (-40, 85)


@lru_cache(maxsize=None)
def measure(code):
    return read_error(code, f"code_{code:02d}", temp=TRIM_TEMP)


def main():
    result = search(measure, POLARITY)
    shifts = []
    for temp in TEMPS:
        error = read_error(result.code, f"code_{result.code:02d}_at_{temp}".replace("-", "m"),
                           temp=temp)
        shifts.append(error - result.trimmed)
        print(f"offset_trimmed_{temp}c_mv = {error * 1e3:.4g}".replace("_-", "_m"))

    print(f"offset_trimmed_27c_mv = {result.trimmed * 1e3:.4g}")
    print(f"trim_code = {result.code}")
    print(f"offset_shift_mv = {max(abs(shift) for shift in shifts) * 1e3:.4g}")
    print_command_cpu()


if __name__ == "__main__":
    run(main)
