# Generates loop_two_pole.dat, loop_gain_two_pole.dat and step_exp.dat in this directory.
"""Made-up ngspice wrdata files with known answers for tests/test_spiceio.py."""

from pathlib import Path

import numpy as np

A0 = 1e4
POLES_HZ = (100.0, 3e6)
TAU = 1e-6
T_STEP = 1e-6


def two_pole(freq):
    s = 2j * np.pi * freq
    gain = A0 * np.ones_like(s)
    for pole in POLES_HZ:
        gain /= 1 + s / (2 * np.pi * pole)
    return gain


def write(path, columns, names=None):
    """Write columns the way ngspice wrdata does, with a name line for wr_vecnames."""
    lines = []
    if names:
        lines.append(" " + "".join(f"{name:<15} " for name in names))
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def main(directory=Path(__file__).parent):
    directory = Path(directory)

    # 1 V series injection from out to inm: v(inm) - v(out) = 1 and v(out) = -T v(inm)
    freq = np.logspace(0, 9, 9 * 10 + 1)
    gain = two_pole(freq)
    v_inm = 1 / (1 + gain)
    v_out = -gain * v_inm
    write(directory / "loop_two_pole.dat",
          [freq, v_out.real, v_out.imag, v_inm.real, v_inm.imag],
          ["frequency", "v(out)", "v(out)", "v(inm)", "v(inm)"])
    write(directory / "loop_gain_two_pole.dat",
          [freq, gain.real, gain.imag], ["frequency", "tt", "tt"])

    # rising step from 0.5 V to 1.5 V, no wr_singlescale and no names
    time = np.linspace(0, 11e-6, 111)
    v_in = np.where(time >= T_STEP, 1.5, 0.5)
    v_out = np.where(time >= T_STEP, 1.5 - np.exp(-(time - T_STEP) / TAU), 0.5)
    write(directory / "step_exp.dat", [time, v_out, time, v_in])


if __name__ == "__main__":
    main()
