"""Output error of the follower at mid-supply for a trim code, read as a DC point."""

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

CIRCUIT = """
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


def read_error(code, name, temp=None):
    """Output error in volts at mid-supply for one trim code, one DC point."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    environment_number("SIGNOFF_VDD")

    bits = {f"b{bit}": code >> bit & 1 for bit in range(6)}
    deck = [f"* angle-rail trim reading, {name}", f".include {header}"]
    # a later .temp line sets the temperature of this deck alone
    if temp is not None:
        deck.append(f".temp {temp}")
    deck.append(f".include {netlist}")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text("\n".join(deck) + CIRCUIT.format(
        code=code, state=state_lines(netlist.read_text(errors="replace")), **bits))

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
