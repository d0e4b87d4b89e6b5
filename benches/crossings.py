"""Run each block's shortest bench at the crossing corners and write doc/crossings.rst."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ("sf", "fs", "ff_hot_3v0", "ss_cold_3v6", "ss_hot_passives_bcs",
           "ff_cold_passives_wcs")

# bench, the blocks it exercises, extra arguments
BENCHES = (
    ("supply", "bias, whole circuit at rest", []),
    ("startup", "summing start-up, trim DAC power-up", []),
    ("brownout", "input current switches", []),
    ("follow", "input stage handover", []),
    ("settle", "summing and output slewing", []),
    ("swing", "output stage", []),
    ("loop", "loop stability", []),
    ("trim", "trim DAC, nominal sample", ["--samples", "0"]),
)
WORKERS = 3


def run_one(bench, corner, extra):
    out = ROOT / "build" / "crossings" / f"{corner}_{bench}"
    done = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)] + extra,
        cwd=ROOT, capture_output=True, text=True)
    return bench, corner, done.returncode, done.stdout + done.stderr, out


def outcomes(bench, corner, code, text):
    """(row, what signoff said) for each row that the run judged; the figures if none."""
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            name, _, said = line[4:].partition(", ")
            rows.append((name, said.strip()))
    if not rows:
        figures = [line.split(": ", 1)[1] for line in text.splitlines()
                   if line.startswith(f"{bench} {corner}: ")]
        if code == 0 and figures:
            rows.append(("(no row at this corner)", "printed " + figures[0]))
        else:
            last = [line for line in text.splitlines() if line.strip()][-3:]
            rows.append(("(run)", f"failed with exit {code}: " + " / ".join(last)))
    return rows


def main():
    jobs = [(bench, corner, extra) for bench, _, extra in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    blocks = {bench: what for bench, what, _ in BENCHES}
    lines = [
        "Crossing runs",
        "=============",
        "",
        f"Made by ``make crossings`` (``python3 benches/crossings.py``) on {date.today()}: one",
        "``signoff sim`` of each bench at each crossing corner of ``benches/crossings.toml``,",
        "outside CI, on the netlist that the sign-off configuration names (the extraction when",
        "its layout key is set; signoff then says 'met' rather than 'met on the schematic').",
        "Each entry is what signoff said of a row, or the figures a bench printed where no row",
        "is held at that corner. This file is generated.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 15 15 50",
        "",
        "   * - Bench (blocks)",
        "     - Corner",
        "     - Row",
        "     - Result",
    ]
    misses = 0
    for bench, corner, code, text, _ in results:
        for row, said in outcomes(bench, corner, code, text):
            lines += [f"   * - {bench} ({blocks[bench]})", f"     - {corner}",
                      f"     - {row}", f"     - {said}"]
            if said.startswith(("missed", "not measured", "failed")):
                misses += 1
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    print(f"doc/crossings.rst written; {misses} missed or failed entries")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
