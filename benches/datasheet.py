"""Datasheet curves from signoff sim runs, drawn into doc/ and recorded in doc/curves.rst."""

import argparse
import csv
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from bench_io import ROOT, read_vectors  # noqa: E402
from settle_post import END, FALL, RISE  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402
from anglerail.spiceio import read_figures, read_wrdata  # noqa: E402

CONFIG = "benches/datasheet.toml"
SIGNOFF_CONFIG = "signoff/angle_rail.toml"
LIMITS = ROOT / "signoff" / "angle_rail.limits.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLES = 20
CORES = 3

RUNS = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
RECORD = DOC / "curves.rst"
MODEL_RUNS = ROOT / "build" / "signoff" / "angle_rail.sim.model" / "spec" / "model"
LEVELS_HEADER = ("level_v", "ugf_transistor_khz", "pm_transistor_deg",
                 "ugf_model_khz", "pm_model_deg")

STEP_FIGURES = ("settle_us", "settle_rise_us", "settle_fall_us",
                "slew_rise_v_per_us", "slew_fall_v_per_us")
SWING_FIGURES = ("headroom_high_mv", "headroom_low_mv")
NOISE_FIGURES = ("out_v", "noise_1khz_nv", "noise_100khz_nv", "noise_rms_uv")
PSRR_FIGURES = ("out_v", "psrr_100hz_db", "psrr_10khz_db", "psrr_1mhz_db")
OFFSET_FIGURES = ("offset_untrimmed_mv", "offset_trimmed_mv")
WAKE_FIGURES = ("wake_us", "excursion_mv")
WAKE_NAMES = 15
WAKE_SPAN = 20e-6

# A follower that did not start sits far from its mid-supply input, not a few mV off.
START_WINDOW = 0.05

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.2)
DPI = 100


class CurveError(Exception):
    pass


@dataclass
class Record:
    curve: str
    about: str
    corners: str
    source: str
    commit: str = ""
    day: str = ""
    header: str = "Corner"
    rows: list = field(default_factory=list)
    error: str = ""


# readers

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot read ({exc.strerror})") from None


def read_printed(folder, names, logs=("run.log",)):
    """The named figures from a run's logs, every one of them."""
    found = read_figures("\n".join(read_text(Path(folder) / log) for log in logs))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{folder}: {', '.join(missing)} not printed")
    return {name: found[name] for name in names}


def read_curve(path, first, last):
    """Scale and values of a two-column wrdata curve that runs from first to last."""
    data = read_wrdata(path, ncols=2)
    scale, values = data[:, 0], data[:, 1]
    if (np.diff(scale) <= 0).any():
        raise MeasurementError(f"{path}: the scale does not increase")
    if not (np.isclose(scale[0], first, rtol=1e-6, atol=1e-12)
            and np.isclose(scale[-1], last, rtol=1e-6, atol=1e-12)):
        raise MeasurementError(
            f"{path}: runs from {scale[0]:g} to {scale[-1]:g}, expected {first:g} to {last:g}")
    return scale, values


def read_step(path):
    """Time, input and output of the settle deck's record, which must reach its end."""
    t, (v_in, v_out) = read_vectors(path, 2)
    if t[-1] < END * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {t[-1]:.6g} s, before {END:g} s")
    return t, v_in, v_out


def read_levels(path):
    """Columns of a model bench levels.csv, by header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the model bench writes it")
    rows = [row for row in csv.reader(read_text(path).splitlines()) if row]
    if not rows:
        raise MeasurementError(f"{path}: empty file")
    header = tuple(cell.strip() for cell in rows[0])
    if header != LEVELS_HEADER:
        raise MeasurementError(f"{path}: header {','.join(header)}, expected "
                               f"{','.join(LEVELS_HEADER)}")

    values = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(cell) for cell in row])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not all numbers") from None
        if not np.isfinite(values[-1]).all():
            raise MeasurementError(f"{path}: line {number} holds nan or inf")
    if len(values) < 2:
        raise MeasurementError(f"{path}: {len(values)} data lines, need at least 2")

    data = np.array(values)
    if (np.diff(data[:, 0]) <= 0).any():
        raise MeasurementError(f"{path}: level_v does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_offsets(folder, samples=SAMPLES, log="command.log"):
    """Untrimmed and trimmed offset of every sample of a trim run, in mV."""
    rows = [read_printed(Path(folder) / f"tt_sample_{sample}", OFFSET_FIGURES, logs=(log,))
            for sample in range(1, samples + 1)]
    return {name: np.array([row[name] for row in rows]) for name in OFFSET_FIGURES}


def check_started(printed, vdd, where):
    if abs(printed["out_v"] - vdd / 2) > START_WINDOW:
        raise MeasurementError(
            f"{where}: out sits at {printed['out_v']:g} V with the input at {vdd / 2:g} V; "
            "the buffer did not start")


def limits():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)


def corner_vdd(name):
    return next(corner["vdd"] for corner in limits()["corner"] if corner["name"] == name)


def trimmed_limit_mv():
    return next(row["max"] for row in limits()["spec"] if row["name"] == "offset_trimmed")


# runs

def pending_rows():
    """Rows of the models configuration that signoff/pending holds open."""
    text = PENDING.read_text()
    return {line.split()[0].split(":")[-1] for line in text.splitlines()
            if line.startswith("angle_rail:spec:")}


def failed_rows(said):
    """Names of the rows that a signoff sim printed as neither met nor measured."""
    found = re.findall(r"^row (\w+), ([^:]+):", said, re.MULTILINE)
    if not found:
        raise CurveError("signoff sim printed no row")
    return {name for name, status in found if not status.startswith(("met", "measured"))}


def simulate(config, bench, out, corners, *extra, open_rows=()):
    """One signoff sim of a bench at the corners; its spec folder, or CurveError.

    A run that fails only on rows in open_rows, which are not built yet, still gives its
    curve.
    """
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "-j", str(CORES), "--out", str(out), *extra]
    print(" ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as exc:
        raise CurveError(f"cannot run signoff ({exc.strerror})") from None
    said = done.stdout + done.stderr
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(".txt").write_text(said)
    if done.returncode == 1 and open_rows and not failed_rows(said) - set(open_rows):
        return out / "spec" / bench
    if done.returncode != 0:
        lines = [line.strip() for line in said.splitlines()
                 if line.strip() and not line.startswith("Not a sign-off")]
        raise CurveError(f"signoff sim {bench} exited with {done.returncode}: "
                         + " / ".join(lines[-4:]))
    return out / "spec" / bench


def git_state():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return head + (" with local changes" if git("status", "--porcelain") else "")


# drawing

def new_figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, layout="constrained",
                             squeeze=False)
    for axis in axes[0]:
        axis.grid(True, which="both", alpha=0.3)
    return fig, axes[0]


def save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def around(t, edge):
    """Points from just before an edge to well past its settling, and their time in us."""
    window = (t >= edge - 0.25e-6) & (t <= edge + 2.5e-6)
    return window, (t[window] - edge) * 1e6


def draw_step(steps, path):
    fig, (rising, falling) = new_figure(2)
    for corner, (t, v_in, v_out) in steps.items():
        for axis, edge in ((rising, RISE), (falling, FALL)):
            window, time_us = around(t, edge)
            axis.plot(time_us, v_out[window] - v_in[0], color=COLOURS[corner], label=corner)

    t, v_in, _ = next(iter(steps.values()))
    for axis, edge, name in ((rising, RISE, "Rising"), (falling, FALL, "Falling")):
        window, time_us = around(t, edge)
        axis.plot(time_us, v_in[window] - v_in[0], color="grey", linestyle="--",
                  linewidth=1, label="input")
        axis.set_title(f"{name} edge")
        axis.set_xlabel("Time from the edge (us)")
    rising.set_ylabel("Output above the lower level (V)")
    falling.legend(fontsize="small", loc="upper right")
    fig.suptitle("1 V step into 20 pF, centred on mid-supply")
    save(fig, path)


def draw_swing(curves, path):
    fig, (axis,) = new_figure()
    for corner, (source, sink) in curves.items():
        axis.plot(*source, color=COLOURS[corner], marker=".")
        axis.plot(*sink, color=COLOURS[corner], linestyle="--", marker=".")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in curves]
    handles += [Line2D([], [], color="grey", label="sourcing, to vdd"),
                Line2D([], [], color="grey", linestyle="--", label="sinking, to vss")]
    axis.legend(handles=handles, fontsize="small")
    axis.set_xlabel("Load current (uA)")
    axis.set_ylabel("Headroom to the rail (mV)")
    axis.set_title("Output headroom against load, input at the rail")
    save(fig, path)


def draw_noise(freq, density, rms_uv, path):
    fig, (axis,) = new_figure()
    axis.loglog(freq, density * 1e9, color=COLOURS["tt"],
                label=f"{rms_uv:.3g} uV rms, 10 Hz to 1 MHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise density (nV/rtHz)")
    axis.set_title("Follower output noise at tt, mid-supply, from .noise")
    axis.legend(fontsize="small")
    save(fig, path)


def draw_psrr(curves, path):
    fig, (axis,) = new_figure()
    for corner, (freq, psrr) in curves.items():
        axis.semilogx(freq, psrr, color=COLOURS[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection of the follower at mid-supply")
    axis.legend(fontsize="small")
    save(fig, path)


def draw_offsets(offsets, limit_mv, path):
    fig, (axis,) = new_figure()
    samples = np.arange(1, len(offsets["offset_trimmed_mv"]) + 1)
    axis.semilogy(samples, offsets["offset_untrimmed_mv"], "o", markerfacecolor="none",
                  color="tab:blue", label="before trim")
    axis.semilogy(samples, offsets["offset_trimmed_mv"], "o", color="tab:red",
                  label="after trim")
    axis.axhline(limit_mv, color="tab:red", linestyle="--", linewidth=1,
                 label=f"{limit_mv:g} mV limit after trim")
    axis.set_xticks(samples)
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("Offset magnitude (mV)")
    axis.set_title(f"Offset at tt, mid-supply, {len(samples)} mismatch samples")
    axis.legend(fontsize="small")
    save(fig, path)


def draw_ugf_pm(levels, path):
    fig, (ugf, margin) = new_figure(2)
    for corner, columns in levels.items():
        colour = COLOURS[corner]
        ugf.plot(columns["level_v"], columns["ugf_transistor_khz"], color=colour)
        ugf.plot(columns["level_v"], columns["ugf_model_khz"], color=colour, linestyle="--")
        margin.plot(columns["level_v"], columns["pm_transistor_deg"], color=colour)
        margin.plot(columns["level_v"], columns["pm_model_deg"], color=colour,
                    linestyle="--")
    ugf.set_ylabel("Unity-gain frequency (kHz)")
    margin.set_ylabel("Phase margin (deg)")
    for axis in (ugf, margin):
        axis.set_xlabel("Input level (V)")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in levels]
    handles += [Line2D([], [], color="grey", label="extracted"),
                Line2D([], [], color="grey", linestyle="--", label="model")]
    margin.legend(handles=handles, fontsize="small")
    fig.suptitle("Loop of the follower into 20 pF against input level")
    save(fig, path)


def draw_wake(wakes, path):
    fig, (held, upward, downward) = new_figure(3)
    for corner, (t, out, edges) in wakes.items():
        for axis, edge in zip((held, upward, downward), edges):
            window = (t >= edge - 1e-6) & (t <= edge + WAKE_SPAN)
            level = np.interp(edge, t, out) if axis is held else 0.0
            scale = 1e3 if axis is held else 1.0
            axis.plot((t[window] - edge) * 1e6, (out[window] - level) * scale,
                      color=COLOURS[corner], label=corner)
    for axis, name in ((held, "Held at VDD-0.1 V"), (upward, "Moved up"),
                       (downward, "Moved down, 100 us")):
        axis.set_title(name, fontsize="medium")
        axis.set_xlabel("Time from pd falling (us)")
    held.set_ylabel("Output from its held level (mV)")
    upward.set_ylabel("Output (V)")
    downward.legend(fontsize="small", loc="upper right")
    fig.suptitle("Wakes at the full-scale code")
    save(fig, path)


# curves

def make_step(record, doc):
    spec = simulate(CONFIG, "step", RUNS / "step", CORNERS)
    steps = {}
    for corner in CORNERS:
        printed = read_printed(spec / corner, STEP_FIGURES, logs=("post.log",))
        steps[corner] = read_step(spec / corner / "settle")
        record.rows.append((corner, printed))
    draw_step(steps, doc / "step.png")


def make_swing_load(record, doc):
    spec = simulate(CONFIG, "swing_load", RUNS / "swing_load", CORNERS)
    curves = {}
    for corner in CORNERS:
        printed = read_printed(spec / corner, SWING_FIGURES)
        curves[corner] = (read_curve(spec / corner / "swing_source", 0, 200),
                          read_curve(spec / corner / "swing_sink", 0, 200))
        record.rows.append((corner, printed))
    draw_swing(curves, doc / "swing_load.png")


def make_noise(record, doc):
    spec = simulate(CONFIG, "noise", RUNS / "noise", ("tt",))
    printed = read_printed(spec / "tt", NOISE_FIGURES)
    check_started(printed, corner_vdd("tt"), spec / "tt")
    freq, density = read_curve(spec / "tt" / "noise", 1, 10e6)
    record.rows.append(("tt", printed))
    draw_noise(freq, density, printed["noise_rms_uv"], doc / "noise.png")


def make_psrr(record, doc):
    spec = simulate(CONFIG, "psrr", RUNS / "psrr", CORNERS)
    curves = {}
    for corner in CORNERS:
        printed = read_printed(spec / corner, PSRR_FIGURES)
        check_started(printed, corner_vdd(corner), spec / corner)
        curves[corner] = read_curve(spec / corner / "psrr", 1, 100e6)
        record.rows.append((corner, printed))
    draw_psrr(curves, doc / "psrr.png")


def make_offset_trim(record, doc):
    # the trim bench also prints the rail rows, which are not built yet
    spec = simulate(SIGNOFF_CONFIG, "trim", RUNS / "offset_trim", ("tt",),
                    "--samples", str(SAMPLES), open_rows=pending_rows())
    offsets = read_offsets(spec)
    for sample in range(SAMPLES):
        record.rows.append((f"tt sample {sample + 1}",
                            {name: offsets[name][sample] for name in OFFSET_FIGURES}))
    draw_offsets(offsets, trimmed_limit_mv(), doc / "offset_trim.png")


def make_wake(record, doc):
    spec = simulate(SIGNOFF_CONFIG, "wake", RUNS / "wake", CORNERS)
    wakes = {}
    for corner in CORNERS:
        printed = read_printed(spec / corner, WAKE_FIGURES, logs=("run.log", "post.log"))
        starts = read_printed(spec / corner, ("held_high_s", "up_s", "down_s"))
        t, vectors = read_vectors(spec / corner / "wake_1", WAKE_NAMES)
        if t[-1] < max(starts.values()) + WAKE_SPAN:
            raise MeasurementError(f"{spec / corner}: the wake record ends at {t[-1]:.6g} s")
        wakes[corner] = (t, vectors[1],
                         (starts["held_high_s"], starts["up_s"], starts["down_s"]))
        record.rows.append((corner, printed))
    draw_wake(wakes, doc / "wake.png")


def make_ugf_pm(record, doc, model_runs=None):
    model_runs = Path(model_runs or MODEL_RUNS)
    levels = {corner: read_levels(model_runs / corner / "levels.csv")
              for corner in CORNERS}
    for corner, columns in levels.items():
        record.rows.append((corner, {
            "least_ugf_extracted_khz": columns["ugf_transistor_khz"].min(),
            "least_ugf_model_khz": columns["ugf_model_khz"].min(),
            "least_pm_extracted_deg": columns["pm_transistor_deg"].min(),
            "least_pm_model_deg": columns["pm_model_deg"].min(),
        }))
    draw_ugf_pm(levels, doc / "ugf_pm.png")


ALL_CORNERS = ", ".join(CORNERS)
CURVES = {
    "step": (make_step, "The 1 V step rising and falling (benches/settle.sp with its post "
             "script), the output drawn from the deck's settle record.",
             ALL_CORNERS, "signoff sim benches/datasheet.toml step, in build/datasheet/step"),
    "swing_load": (make_swing_load, "Headroom to each rail against load current, "
                   "0 to 200 uA in 10 uA levels, each held 50 us and read over its last "
                   "5 us (benches/swing_load.sp).",
                   ALL_CORNERS,
                   "signoff sim benches/datasheet.toml swing_load, in build/datasheet/swing_load"),
    "noise": (make_noise, "Output noise density of the follower at mid-supply, from .noise "
              "(benches/noise.sp).",
              "tt", "signoff sim benches/datasheet.toml noise, in build/datasheet/noise"),
    "psrr": (make_psrr, "PSRR of the follower at mid-supply, -20 log10 |v(out)| for 1 V ac "
             "on vdd (benches/psrr.sp).",
             ALL_CORNERS, "signoff sim benches/datasheet.toml psrr, in build/datasheet/psrr"),
    "offset_trim": (make_offset_trim, "Offset magnitude before and after the tester's trim "
                    "search, every mismatch sample (benches/trim.py).",
                    f"tt, {SAMPLES} mismatch samples",
                    f"signoff sim signoff/angle_rail.toml trim --samples {SAMPLES}, "
                    "in build/datasheet/offset_trim"),
    "wake": (make_wake, "Output through three wakes at the full-scale code, timed from pd "
             "falling: held at VDD-0.1 V through 10 us of power-down, moved from 0.1 V to "
             "VDD-0.1 V through 10 us, and back through 100 us (benches/wake.sp with its "
             "post script). The "
             "figures are the bench's worst over every wake and all three codes.",
             ALL_CORNERS, "signoff sim signoff/angle_rail.toml wake, in build/datasheet/wake"),
    "ugf_pm": (make_ugf_pm, "Unity-gain frequency and phase margin against input level, "
               "extracted and model. The generator runs nothing for this curve: it reads "
               "the files that the model bench left, and the commit below is the "
               "generator's, not that run's.",
               ALL_CORNERS, "build/signoff/angle_rail.sim.model/spec/model/CORNER/levels.csv"),
}
DEFAULT = ("step", "swing_load", "noise", "psrr", "wake")


def make(curve, commit, day, doc=DOC, model_runs=None, model_source=None):
    maker, about, corners, source = CURVES[curve]
    options = {}
    if curve == "ugf_pm":
        model_runs = Path(model_runs or MODEL_RUNS)
        shown = model_runs.relative_to(ROOT) if model_runs.is_relative_to(ROOT) else model_runs
        source = f"{shown}/CORNER/levels.csv"
        if model_source:
            source += f", from {model_source}"
        options["model_runs"] = model_runs
    record = Record(curve, about, corners, source, commit, day,
                    header="Sample" if curve == "offset_trim" else "Corner")
    picture = doc / f"{curve}.png"
    try:
        maker(record, doc, **options)
    except (CurveError, MeasurementError) as exc:
        # A picture left from an earlier run would sit beside a record that says failed.
        record.error = str(exc)
        record.rows = []
        picture.unlink(missing_ok=True)
    return record


# record

SECTION = re.compile(r"^\.\. curve: (\S+)$", re.MULTILINE)


def render(record):
    title = f"doc/{record.curve}.png"
    lines = [f".. curve: {record.curve}", "", title, "-" * len(title), "",
             textwrap.fill(record.about, 92), "",
             f":Result: {'failed, ' + record.error if record.error else 'made'}",
             f":Corners: {record.corners}",
             f":Runs: {record.source}",
             f":Commit: {record.commit}",
             f":Date: {record.day}", ""]
    if record.rows:
        names = list(record.rows[0][1])
        lines += [".. list-table::", "   :header-rows: 1", "",
                  f"   * - {record.header}"] + [f"     - {name}" for name in names]
        for where, figures in record.rows:
            lines += [f"   * - {where}"] + [f"     - {figures[name]:.5g}" for name in names]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def sections(text):
    """Each curve's section of an earlier record, by curve name."""
    marks = list(SECTION.finditer(text))
    return {mark.group(1): text[mark.start():marks[n + 1].start() if n + 1 < len(marks)
                                else len(text)].rstrip() + "\n"
            for n, mark in enumerate(marks)}


def write_record(records, path=RECORD):
    earlier = sections(path.read_text()) if path.exists() else {}
    lines = [
        ".. Generated by benches/datasheet.py; edits are lost when a curve is made again.",
        "",
        "Datasheet curves",
        "================",
        "",
        "The curves in doc/ are drawn by ``benches/datasheet.py`` from ``signoff sim`` runs of",
        "the extracted macro (C only). The benches of ``benches/datasheet.toml`` feed the input",
        "through 1 kOhm, load out with 20 pF, tie inm to out, put 2 uA into ibias and hold the",
        "trim pins at 0. The offset curve runs the trim bench of ``signoff/angle_rail.toml``,",
        "and the loop curve reads the files that the model bench of that configuration leaves.",
        "Each section below belongs to one picture and is rewritten when that picture is made",
        "again, so sections can differ in commit and date. A failed attempt stays recorded with",
        "its reason, and its picture is removed.",
        "",
    ]
    body = []
    for curve in CURVES:
        if curve in records:
            body.append(render(records[curve]))
        elif curve in earlier:
            body.append(earlier[curve])
        else:
            title = f"doc/{curve}.png"
            body.append(f".. curve: {curve}\n\n{title}\n{'-' * len(title)}\n\n"
                        "Not made by the generator yet.\n")
    path.write_text("\n".join(lines) + "\n" + "\n".join(body))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", metavar="CURVE",
                        help=f"any of {', '.join(CURVES)} (default: {' '.join(DEFAULT)})")
    parser.add_argument("--model-runs", type=Path, metavar="FOLDER",
                        help="the model bench's spec/model folder for ugf_pm, such as a "
                        "whole signoff run's build/signoff/angle_rail/spec/model")
    parser.add_argument("--model-source", metavar="TEXT",
                        help="the run that left those files, for the record")
    args = parser.parse_args(argv)
    unknown = [curve for curve in args.curves if curve not in CURVES]
    if unknown:
        parser.error(f"no curve named {', '.join(unknown)}")

    commit, day = git_state(), date.today().isoformat()
    records = {}
    for curve in args.curves or DEFAULT:
        records[curve] = make(curve, commit, day, model_runs=args.model_runs,
                              model_source=args.model_source)
        state = f"failed: {records[curve].error}" if records[curve].error else "made"
        print(f"{curve}: {state}", flush=True)
    write_record(records)

    failed = [curve for curve, record in records.items() if record.error]
    if failed:
        print(f"error: {', '.join(failed)} failed; see doc/curves.rst", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
