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


def rows_of(out):
    """(row, figure, status) from a run's spec/table.md; none if the run left no table."""
    table = out / "spec" / "table.md"
    if not table.is_file():
        return []
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            rows.append((cells[0], f"{cells[2]} {cells[3]}".strip(), cells[7]))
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
        f"Made by ``make crossings`` (``python3 benches/crossings.py``) on {date.today()}, on the",
        "schematic, one run of each bench at each crossing corner of",
        "``benches/crossings.toml``. These runs are outside CI. A row that a corner does not",
        "judge (a row held at tt alone) is left out.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench (blocks)",
        "     - Corner",
        "     - Row",
        "     - Figure",
        "     - Status",
    ]
    failures = 0
    for bench, corner, code, text, out in results:
        rows = rows_of(out)
        if code != 0 or not rows:
            failures += 1
            last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
            rows = [("(run)", "none", f"failed: {last[0][:120]}")]
        for row, figure, status in rows:
            if status.startswith("not judged"):
                continue
            lines += [f"   * - {bench} ({blocks[bench]})", f"     - {corner}",
                      f"     - {row}", f"     - {figure}", f"     - {status}"]
            if "missed" in status or "not measured" in status:
                failures += 1
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    print(f"doc/crossings.rst written; {failures} missed or failed entries")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
