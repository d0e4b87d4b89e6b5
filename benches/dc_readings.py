"""Output error of the follower at mid-supply for a trim code: one DC point, or a session of them."""

import os
import re
import subprocess
from pathlib import Path

from bench_io import STATE_NODES, check_running, environment_number, state_line
from anglerail.errors import MeasurementError

# where each state node lives: top-level nets, or a block's inner net
NODE_BLOCKS = {"ibias": None, "bp_tail": None, "fa": "xsumming", "sf1": "xsumming",
               "fb": "xsumming", "sf3": "xsumming", "su": "xsumming", "swl": "xinput",
               "swh": "xinput"}

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

# as signoff sets ngspice up for a plain deck
PLAIN_DECK = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

# The DC point is the end of a 50 us transient from zero, three times the trim DAC's
# power-up at any corner. On the extraction a 0.5 us step made some codes take 75 s
# instead of 5 s, so it is 0.2 us. A start that stops on 'timestep too small' is run once
# more with a tenth of the step.
OPTRAN = ["optran 0 0 0 0.2u 50u 0", "optran 0 0 0 20n 50u 0"]

BENCH = """
.param vin={{vdd/2}}
.param bit0={b0} bit1={b1} bit2={b2} bit3={b3} bit4={b4} bit5={b5}

Vdd vdd 0 {{vdd}}
Iib 0 ibias dc 2u
Vin src 0 {{vin}}
Rin src inp 1k

Vt0 trim0 0 {{bit0*vdd}}
Vt1 trim1 0 {{bit1*vdd}}
Vt2 trim2 0 {{bit2*vdd}}
Vt3 trim3 0 {{bit3*vdd}}
Vt4 trim4 0 {{bit4*vdd}}
Vt5 trim5 0 {{bit5*vdd}}
Vpd pd 0 0

Xdut vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 pd angle_rail
Cload out 0 20p
"""

CIRCUIT = BENCH + """
.control
op
let error = v(out) - v(src)
echo "reading {code} $&error"
{state}
.endc
.end
"""


def probe(netlist, node):
    """The deck's name of a state node: hierarchical on a schematic, flat on an extraction.

    signoff renames probes in plain decks only, so a deck that we write must use the
    extraction's flattened names (xsumming_fa) itself.
    """
    if not re.search(r"^\s*\.subckt\s+angle_rail\b", netlist, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError("the netlist defines no subcircuit angle_rail")
    hierarchical = re.search(r"^\s*\.subckt\s+ar_summing\b", netlist,
                             re.IGNORECASE | re.MULTILINE)
    block = NODE_BLOCKS[node]
    if block is None:
        return f"xdut.{node}" if node != "ibias" else node
    return f"xdut.{block}.{node}" if hierarchical else f"xdut.{block}_{node}"


def state_lines(netlist):
    lines = [f"let state = vector({len(STATE_NODES)})"]
    for index, node in enumerate(STATE_NODES):
        lines.append(f"let state[{index}] = v({probe(netlist, node)})")
    lines.append('echo "state $&state"')
    return "\n".join(lines)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this through signoff")
    path = Path(value)
    if not path.is_file():
        raise MeasurementError(f"{name} names {value}, which is not a file")
    return path


def spiceinit(folder, optran=None, extra_osdi=(), settings=SPICEINIT):
    """The kit's OSDI models, any others given, and the start transient, for decks in folder."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    files = [osdi / f"{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    files += [Path(path) for path in extra_osdi]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MeasurementError(f"missing {', '.join(missing)}")
    lines = settings + "".join(f"osdi {path}\n" for path in files)
    if optran:
        lines += optran + "\n"
    (folder / ".spiceinit").write_text(lines)


def bits(code):
    return {f"b{bit}": code >> bit & 1 for bit in range(6)}


def deck_start(title, temp=None):
    """Title, corner header and netlist of a deck that we write."""
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    environment_number("SIGNOFF_VDD")
    deck = [f"* angle-rail {title}", f".include {header}"]
    # a later .temp line sets the temperature of this deck alone
    if temp is not None:
        deck.append(f".temp {temp}")
    deck.append(f".include {netlist}")
    return "\n".join(deck)


def read_error(code, name, temp=None):
    """Output error in volts at mid-supply for one trim code, one DC point."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = setting("SIGNOFF_NETLIST")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_start(f"trim reading, {name}", temp) + CIRCUIT.format(
        code=code, state=state_lines(netlist.read_text(errors="replace")), **bits(code)))

    log_path = folder / f"{name}.log"
    for optran in OPTRAN:
        spiceinit(folder, optran)
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT)
        text = log_path.read_text(errors="replace")
        if "Transient op failed, timestep too small" not in text:
            break
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {log_path}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and not line.startswith("reading "):
            raise MeasurementError(f"{log_path}: {line.strip()}")
    try:
        reading = state_line(text, "reading", ("code", "error"))
        check_running(state_line(text, "state", STATE_NODES),
                      environment_number("SIGNOFF_TEMP") if temp is None else temp,
                      f"code {code}")
    except MeasurementError as exc:
        raise MeasurementError(f"{log_path}: {exc}") from None
    if int(reading["code"]) != code:
        raise MeasurementError(
            f"{log_path}: reading is for code {reading['code']:.0f}, not {code}")
    return reading["error"]


# Session of readings
# A session reads its first code like read_error, at the operating point of a transient from
# zero, and every later code from the running circuit: the trim pins step, and the transient
# goes on for DWELL before the reading. A reading at another temperature starts from zero
# again in the same process, because ngspice sets the device temperatures only when an
# analysis starts. On the 20 samples at tt (trim and drift benches, extraction, 2026-12-26)
# every stepped reading was within 2.0 uV of a start from zero, and within 0.4 uV away from
# full scale, and every trim code was the same. Every reading from zero, at 27, -40 and
# 85 C, was equal to read_error's.
DWELL = 50e-6
MAX_STEP = 1e-6
START = 1e-6
MAX_READINGS = 64

# Each reading may take at most this many time points, so that a transient that crawls
# never reaches its stop and raises instead of hanging. A dwell takes about 70.
MAX_POINTS = 2000

PROMPT = re.compile(r"^ngspice \d+ -> ")
STOP = re.compile(r"condition met: stop\s+(when time|after)\b")


def transcript(text):
    """What ngspice printed, without the commands echoed at its prompt; raises on an error."""
    lines = [line for line in text.splitlines() if not PROMPT.match(line)]
    for line in lines:
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise MeasurementError(line.strip())
    return "\n".join(lines)


def session_reading(text, code, after, fresh):
    """(error, stop time, time points, state) of one reading in a session's transcript.

    A fresh reading is the operating point of a new transient; any other must come from
    the running one, paused within a step after `after`.
    """
    body = transcript(text)

    stops = STOP.findall(body)
    if "after" in stops:
        raise MeasurementError(f"code {code}: the transient took {MAX_POINTS} points "
                               f"without reaching {after:g} s")
    if stops != ["when time"]:
        raise MeasurementError(f"code {code}: the transient did not stop at its reading")
    if not fresh and "Transient op" in body:
        raise MeasurementError(f"code {code}: the transient started again from zero")

    reading = state_line(body, "reading", ("code", "time", "error", "points"))
    if reading["code"] != code:
        raise MeasurementError(f"reading is for code {reading['code']:g}, not {code}")
    if not after < reading["time"] <= after + MAX_STEP * (1 + 1e-6):
        raise MeasurementError(
            f"code {code}: paused at {reading['time']:g} s, not within a step after {after:g} s")
    return (reading["error"], reading["time"], int(reading["points"]),
            state_line(body, "state", STATE_NODES))


class Session:
    """One ngspice process that reads one trim code after another on one sample."""

    def __init__(self, name, temp=None):
        self.name = name
        self.temp = environment_number("SIGNOFF_TEMP") if temp is None else temp
        self.deck_temp = temp
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.log_path = self.folder / f"{name}.log"
        self.process = None
        self.log = None
        self.errors = {}
        self.running = None
        self.failed = False
        self.probes = []
        self.saved = ""
        self.stop = 0.0
        self.points = 0
        self.count = 0
        self.marks = 0

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close(clean=kind is None)

    def read(self, code, temp=None):
        """Output error in volts for one code; a code read before keeps its first reading.

        Readings at the session's temperature step on from the running transient. A reading
        at another temperature starts from zero, and later codes at that temperature step
        on from it.
        """
        temp = self.temp if temp is None else temp
        if (code, temp) not in self.errors:
            self.count += 1
            if self.count > MAX_READINGS:
                raise MeasurementError(f"{self.log_path}: more than {MAX_READINGS} readings")
            if self.failed:
                raise MeasurementError(f"{self.log_path}: an earlier reading failed")
            try:
                if self.running == temp:
                    error = self._step(code)
                else:
                    error = self._start(code, temp)
            except MeasurementError as exc:
                self.failed = True
                self.close(clean=False)
                raise MeasurementError(f"{self.log_path}: {exc}") from None
            self.errors[code, temp] = error
        return self.errors[code, temp]

    def close(self, clean=True):
        if self.process is None:
            return
        if clean and self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
            self.log.write(self.process.stdout.read())
        else:
            self.process.kill()
        returncode = self.process.wait()
        self.log.close()
        self.process = None
        if clean and returncode != 0:
            raise MeasurementError(f"ngspice exited with {returncode}; see {self.log_path}")

    def _open(self):
        netlist = setting("SIGNOFF_NETLIST").read_text(errors="replace")
        self.probes = [probe(netlist, node) for node in STATE_NODES]
        self.saved = " ".join(f"v({name})" for name in ["out", "src", *self.probes])
        deck_path = self.folder / f"{self.name}.sp"
        deck_path.write_text(deck_start(f"trim readings, {self.name}", self.deck_temp)
                             + BENCH.format(**bits(0)) + ".csparam vdd_level={vdd}\n.end\n")
        spiceinit(self.folder)
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_path.name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            transcript(self._command(["set noaskquit", "option noinit"]))
        except MeasurementError as exc:
            raise MeasurementError(f"loading {deck_path.name}: {exc}") from None

    def _start(self, code, temp):
        if self.process is None:
            self._open()
        self.running = None
        stop_time = DWELL * (MAX_READINGS + 1)

        # A start that stops on 'timestep too small' is tried again with the next optran.
        # 'delete all' drops the save list with the stops, so it is given again. After a
        # paused run ngspice warns that the stop at START lies in the past and is ignored,
        # and it may report the pause there as 'Too many iterations without convergence'.
        # The new run stops at START all the same, and session_reading checks that it did.
        for optran in OPTRAN:
            text = self._command([
                *self._levels(code), f"option temp={temp:g}", optran, "delete all",
                f"save {self.saved}", f"stop after {MAX_POINTS}", f"stop when time > {START:g}",
                f"tran 0.2u {stop_time:g} 0 {MAX_STEP:g}", *self._reading(code, "0")])
            if "Transient op failed, timestep too small" not in text:
                break
        error = self._judge(text, code, temp, START, fresh=True)
        self.running = temp
        return error

    def _step(self, code):
        after = self.stop + DWELL
        text = self._command([
            *self._levels(code), "delete all", f"stop after {self.points + MAX_POINTS}",
            f"stop when time > {after:.9g}", "resume",
            *self._reading(code, "length(time) - 1")])
        return self._judge(text, code, self.running, after, fresh=False)

    def _levels(self, code):
        return [f"alter vt{bit} dc = {'$&vdd_level' if code >> bit & 1 else 0}"
                for bit in range(6)]

    def _reading(self, code, index):
        lines = [f"let at = {index}", "let offset_v = v(out)[at] - v(src)[at]",
                 "let now = time[length(time) - 1]", "let points = length(time)",
                 f'echo "reading {code} $&now $&offset_v $&points"',
                 f"let state = vector({len(self.probes)})"]
        lines += [f"let state[{n}] = v({name})[at]" for n, name in enumerate(self.probes)]
        return lines + ['echo "state $&state"']

    def _judge(self, text, code, temp, after, fresh):
        error, time, points, state = session_reading(text, code, after, fresh)
        check_running(state, temp, f"code {code} at {temp:g} C")
        self.stop = time
        self.points = points
        return error

    def _command(self, lines):
        """Send lines, then return what ngspice printed up to a marker echoed after them."""
        if self.process.poll() is not None:
            raise MeasurementError(f"ngspice exited with {self.process.returncode}")
        self.marks += 1
        mark = f"mark{self.marks}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasurementError("ngspice stopped reading its commands") from None
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError("ngspice stopped before it finished the reading")
            self.log.write(line)
            if line.strip().strip('"') == mark:
                return "".join(text)
            text.append(line)
