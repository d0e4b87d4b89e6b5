"""Shared reading for the bench post scripts."""

import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from anglerail.errors import MeasurementError  # noqa: E402
from anglerail.offset import offset  # noqa: E402
from anglerail.spiceio import read_wrdata  # noqa: E402


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def environment_number(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{name} is {value!r}, not a number") from None


def printed(log, name):
    """A number that the deck echoed as `name = value`."""
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise MeasurementError(f"run.log does not print {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasurementError(f"run.log prints {name} = {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"run.log prints {name} = {match.group(1)}")
    return value


def read_vectors(path, count):
    """Scale and `count` vectors from a wrdata file of (scale, value) pairs."""
    data = read_wrdata(path, ncols=2 * count)
    scale = data[:, 0]
    for n in range(1, count):
        if (data[:, 2 * n] != scale).any():
            raise MeasurementError(f"{path}: column {2 * n + 1} is not the shared scale")
    return scale, [data[:, 2 * n + 1] for n in range(count)]


def stair_errors(folder, name):
    """Input level and follower error 50 ns before the end of every stair."""
    log = (folder / "run.log").read_text(errors="replace")
    count = int(printed(log, "steps"))
    dwell = printed(log, "dwell_s")
    t, (v_in, v_out) = read_vectors(folder / name, 2)
    if t[-1] < count * dwell * (1 - 1e-6):
        raise MeasurementError(f"record ends at {t[-1]:.6g} s, before the last stair")

    ends = (np.arange(count) + 1) * dwell - 50e-9
    levels = np.interp(ends, t, v_in)
    return levels, offset(np.interp(ends, t, v_out), levels)


# Running state from node voltages, so that the same reading serves the schematic and the
# extraction. The floating source's gates sit within a few mV of their replica stacks sf1
# and sf3 when it runs, and tens of mV off when it is dark or starved. The start-up device
# is off 0.3 V below its source.
STATE_NODES = ("ibias", "bp_tail", "fa", "sf1", "fb", "sf3", "su", "swl", "swh")
REPLICA_WINDOW = 15e-3
STARTUP_OFF = 0.3
BOLTZMANN_PER_CHARGE = 8.617333e-5


def switch_margin(temp):
    """How far a switch mirror gate must sit inside its bias diode, in volts.

    Six thermal voltages inside, neither tail is more than 10 % from It. That was set
    against the tail currents themselves, probed on the schematic on slow supply ramps at
    ss_cold and ss_hot: at five a few cold points passed with a tail 10 % off.
    """
    return 6 * BOLTZMANN_PER_CHARGE * (temp + 273.15)


def tails_at_it(v, temp):
    margin = switch_margin(temp)
    return {
        "N tail": v["swh"] <= v["ibias"] - margin,
        "P tail": v["swl"] >= v["bp_tail"] + margin,
    }


def running_state(v, temp):
    """Each part of the running state as a boolean (or boolean array) from node voltages."""
    state = {
        "floating source, top": np.abs(v["fa"] - v["sf1"]) <= REPLICA_WINDOW,
        "floating source, bottom": np.abs(v["fb"] - v["sf3"]) <= REPLICA_WINDOW,
        "start-up branch": v["su"] <= v["fb"] - STARTUP_OFF,
    }
    state.update(tails_at_it(v, temp))
    return state


# Away from mid-supply the summing mirrors carry the input pairs' share of the tails too,
# so the floating source's gates move off their replicas by design: -94 to +75 mV over the
# five corners on the extraction (loop bench, signoff sim at each corner, 2026-12-25). A
# dark or starved source sits hundreds of millivolts off.
LEVEL_WINDOW = 0.15


def level_state(v, temp):
    """The running state at any input level, where a current switch may take its tail.

    The switches hand the tails over near the rails, so only one tail need be at It, but
    never neither: both switches on is the latch of the switch mirrors.
    """
    tails = tails_at_it(v, temp)
    return {
        "floating source, top": np.abs(v["fa"] - v["sf1"]) <= LEVEL_WINDOW,
        "floating source, bottom": np.abs(v["fb"] - v["sf3"]) <= LEVEL_WINDOW,
        "start-up branch": v["su"] <= v["fb"] - STARTUP_OFF,
        "a tail at It": tails["N tail"] | tails["P tail"],
    }


def state_line(log, tag, names):
    """Node voltages echoed as `tag v1 v2 ...` (ngspice may quote the line), once."""
    rows = []
    for line in log.splitlines():
        line = line.strip().strip('"')
        if line.split(" ", 1)[0] != tag:
            continue
        words = line.split()[1:]
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"unreadable {tag} line {line!r}") from None
        if len(values) != len(names) or not np.isfinite(values).all():
            raise MeasurementError(
                f"{tag} line {line!r}: expected {len(names)} finite values")
        rows.append(dict(zip(names, values)))
    if len(rows) != 1:
        raise MeasurementError(f"{len(rows)} {tag} lines in the log, expected 1")
    return rows[0]


def rows(log, tag, count):
    """Numbers of every `tag ...` line, each with `count` values."""
    found = []
    for line in log.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"unreadable {tag} line {line.strip()!r}") from None
        if len(values) != count or not np.isfinite(values).all():
            raise MeasurementError(f"{tag} line {line.strip()!r}: expected {count} finite values")
        found.append(values)
    if not found:
        raise MeasurementError(f"the log has no {tag} lines")
    return np.array(found)


def check_running(v, temp, where, any_level=False):
    """Raise unless every part of the running state holds (scalar readings).

    any_level judges the state that holds at every input level (level_state); otherwise
    the input is at mid-supply and both tails must be at It.
    """
    state = level_state(v, temp) if any_level else running_state(v, temp)
    failed = [name for name, held in state.items() if not held]
    if failed:
        readings = ", ".join(f"{name} {v[name]:.4f}" for name in STATE_NODES)
        raise MeasurementError(
            f"{where}: not in the running state ({', '.join(failed)}); nodes {readings} V")


_ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def analysis_seconds(log):
    """ngspice's own CPU time, summed over every `rusage time` line of the run.

    Its analysis time is processor time (getrusage) and restarts at each reset, so a deck
    prints it before every reset and once at the end.
    """
    found = _ANALYSIS_TIME.findall(log)
    if not found:
        raise MeasurementError("run.log prints no analysis time; the deck lacks rusage time")
    try:
        seconds = [float(value) for value in found]
    except ValueError:
        raise MeasurementError(f"run.log prints an unreadable analysis time in {found}") from None
    if not all(math.isfinite(value) and value >= 0 for value in seconds):
        raise MeasurementError(f"run.log prints an analysis time out of range in {found}")
    return sum(seconds)


def print_cpu(folder):
    log = (folder / "run.log").read_text(errors="replace")
    print(f"cpu_s = {analysis_seconds(log):.4g}")


def print_command_cpu():
    """User CPU time of a command bench and every ngspice run it started."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + children.ru_utime:.4g}")


def run(main):
    """Run a post's main(), turning a measurement error into a clear exit."""
    try:
        main()
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
