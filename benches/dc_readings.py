"""Output error of the follower at mid-supply for a trim code, read as a DC point."""

import math
import os
import re
import subprocess
from pathlib import Path

from bench_io import FLOATING, environment_number
from anglerail.errors import MeasurementError

_READING = re.compile(r"^reading (\d+) (\S+) (\S+) (\S+)\s*$")

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

# The DC point is the end of a 300 us transient from zero: the DAC's unit gates hold
# about 8 pF and charge from 40 nA, so the default 10 us leaves the DAC dark. A start
# that stops on 'timestep too small' is run once more with a tenth of the step.
OPTRAN = ["optran 0 0 0 0.5u 300u 0", "optran 0 0 0 50n 300u 0"]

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

Xdut vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 angle_rail
Cload out 0 20p

.control
op
let error = v(out) - v(src)
let floating = @n.xdut.xsumming.xm27.nsg13_hv_pmos[ids] + @n.xdut.xsumming.xm28.nsg13_hv_nmos[ids]
echo "reading {code} $&error $&floating $&v(out)"
.endc
.end
"""


def _setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this through signoff")
    path = Path(value)
    if not path.is_file():
        raise MeasurementError(f"{name} names {value}, which is not a file")
    return path


def _spiceinit(folder, optran):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    missing = [name for name in models if not (osdi / f"{name}.osdi").is_file()]
    if missing:
        raise MeasurementError(f"{osdi} lacks {', '.join(missing)}.osdi")
    lines = SPICEINIT + "".join(f"osdi {osdi / name}.osdi\n" for name in models)
    lines += optran + "\n"
    (folder / ".spiceinit").write_text(lines)


def read_error(code, name, temp=None):
    """Output error in volts at mid-supply for one trim code, one DC point."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = _setting("SIGNOFF_HEADER")
    netlist = _setting("SIGNOFF_NETLIST")
    environment_number("SIGNOFF_VDD")

    bits = {f"b{bit}": code >> bit & 1 for bit in range(6)}
    deck = [f"* angle-rail trim reading, {name}", f".include {header}"]
    # a later .temp line sets the temperature of this deck alone
    if temp is not None:
        deck.append(f".temp {temp}")
    deck.append(f".include {netlist}")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(
        "\n".join(deck) + CIRCUIT.format(code=code, **bits))

    log_path = folder / f"{name}.log"
    for optran in OPTRAN:
        _spiceinit(folder, optran)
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

    lines = [line for line in text.splitlines() if line.startswith("reading ")]
    if len(lines) != 1:
        raise MeasurementError(f"{log_path}: {len(lines)} reading lines, expected 1")
    match = _READING.match(lines[0])
    if not match or int(match.group(1)) != code:
        raise MeasurementError(f"{log_path}: unreadable line {lines[0]!r}")
    try:
        error, floating = float(match.group(2)), float(match.group(3))
    except ValueError:
        raise MeasurementError(f"{log_path}: unreadable line {lines[0]!r}") from None
    if not (math.isfinite(error) and math.isfinite(floating)):
        raise MeasurementError(f"{log_path}: non-finite reading {lines[0]!r}")
    if abs(floating - FLOATING) > 0.2 * FLOATING:
        raise MeasurementError(
            f"{log_path}: code {code} came up with {floating * 1e6:.3f} uA of floating "
            "current, not the powered-up state")
    return error
