"""Trimmed offset at -40 C and 85 C against 27 C, on one mismatch sample."""

from bench_io import print_command_cpu, run
from dc_readings import Session
from anglerail.trim import search
from trim import POLARITY

TRIM_TEMP = 27
TEMPS = (-40, 85)


def main():
    with Session("readings", temp=TRIM_TEMP) as session:
        result = search(session.read, POLARITY)
        errors = {temp: session.read(result.code, temp) for temp in TEMPS}

    shifts = []
    for temp, error in errors.items():
        shifts.append(error - result.trimmed)
        print(f"offset_trimmed_{temp}c_mv = {error * 1e3:.4g}".replace("_-", "_m"))

    print(f"offset_trimmed_27c_mv = {result.trimmed * 1e3:.4g}")
    print(f"trim_code = {result.code}")
    print(f"offset_shift_mv = {max(abs(shift) for shift in shifts) * 1e3:.4g}")
    print_command_cpu()


if __name__ == "__main__":
    run(main)
