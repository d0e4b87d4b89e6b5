"""Supply current at the end of each power-down, and the leakage at out."""

from bench_io import print_cpu, rows, run, run_dir
from anglerail.errors import MeasurementError

CASES = ("input at mid-supply", "during a full slew", "pd high through the supply ramp",
         "out forced")


def main():
    folder = run_dir()
    log = (folder / "run.log").read_text(errors="replace")
    found = rows(log, "case", 5)
    if [int(row[0]) for row in found] != list(range(len(CASES))):
        raise MeasurementError(f"run.log gives {len(found)} case lines out of order, expected 0 to 3")
    idd = [row[1] for row in found[:3]]
    leak = [abs(value) for value in found[3][3:5]]

    print(f"idd_ua = {max(idd):.4g}")
    for name, value in zip(("mid", "slew", "ramp"), idd):
        print(f"idd_{name}_ua = {value:.4g}")
    print(f"out_leak_na = {max(leak):.4g}")
    print(f"out_leak_low_na = {found[3][3]:.4g}")
    print(f"out_leak_high_na = {found[3][4]:.4g}")
    print(f"out_held_mid_v = {found[0][2]:.4g}")
    print_cpu(folder)


if __name__ == "__main__":
    run(main)
