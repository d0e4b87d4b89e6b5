# Generates the start-up records in tests/cases/startup/.
"""Made-up start-up bench records with known settled times for tests/test_startup.py."""

from pathlib import Path

import numpy as np

NAMES = ("vdd", "src", "out", "ibias", "bp_tail", "fa", "sf1", "fb", "sf3", "su",
         "swl", "swh", "unit_gate")
VDD = 3.3
RAMP = 10e-6
BIAS = 30e-6
STOPS = {"startup_0": 110e-6, "startup_1": 510e-6, "startup_dark": 90e-6}

# the running state at tt, 27 C, from the bench's own tt run on the extraction
RUNNING = {"ibias": 0.7097, "bp_tail": 2.534, "fa": 2.436, "sf1": 2.440, "fb": 0.7683,
           "sf3": 0.7671, "su": 0.0009, "swl": 2.91, "swh": 0.33, "unit_gate": 0.5459}
CODE_SHIFT = {"startup_0": -0.05e-3, "startup_1": 17.8e-3}

# where each part is still off before it settles
OFF = {"ibias": 0.23, "bp_tail": 3.19, "fa": 2.88, "sf1": 2.99, "fb": 0.35, "sf3": 0.31,
       "su": 0.62, "swl": 2.60, "swh": 0.60, "unit_gate": 0.115}

# time after the ramp, or after ibias in the dark start, at which each part settles;
# the unit gate comes last, so it sets the answer
RAMP_SETTLING = {
    "startup_0": {"out": 2e-6, "su": 1e-6, "fa": 3e-6, "fb": 3e-6, "tails": 4e-6,
                  "unit_gate": 6e-6},
    "startup_1": {"out": 2e-6, "su": 1e-6, "fa": 3e-6, "fb": 3e-6, "tails": 4e-6,
                  "unit_gate": 9e-6},
}
DARK_SETTLING = {
    "slow": {"out": 1e-6, "su": 1e-6, "fa": 2e-6, "fb": 2e-6, "tails": 3e-6,
             "unit_gate": 12e-6},
    "quick": {"out": 1e-6, "su": 1e-6, "fa": 1e-6, "fb": 1e-6, "tails": 2e-6,
              "unit_gate": 3e-6},
}


def grid(start, stop):
    """1 us steps up to 30 us after start, then 10 us steps, so every event is a sample."""
    fine = np.arange(0, start + 30e-6 + 1e-12, 1e-6)
    coarse = np.arange(start + 40e-6, stop, 10e-6)
    return np.unique(np.round(np.concatenate([fine, coarse, [stop]]), 12))


def record(t, start, settling, shift, ramp=RAMP, unit_gate=RUNNING["unit_gate"]):
    # a picosecond early, so that float rounding never moves an event to the next sample
    after = {name: t >= start + delay - 1e-12 for name, delay in settling.items()}
    v = {"vdd": np.minimum(t / ramp, 1) * VDD}
    v["src"] = v["vdd"] / 2
    v["out"] = np.where(after["out"], VDD / 2 + shift, VDD / 2 - 0.05)
    v["ibias"] = np.where(t >= start - 1e-12, RUNNING["ibias"], OFF["ibias"])
    v["bp_tail"] = np.where(t >= start - 1e-12, RUNNING["bp_tail"], OFF["bp_tail"])
    for name in ("fa", "sf1"):
        v[name] = np.where(after["fa"], RUNNING[name], OFF[name])
    for name in ("fb", "sf3"):
        v[name] = np.where(after["fb"], RUNNING[name], OFF[name])
    v["su"] = np.where(after["su"], RUNNING["su"], OFF["su"])
    for name in ("swl", "swh"):
        v[name] = np.where(after["tails"], RUNNING[name], OFF[name])
    v["unit_gate"] = np.where(after["unit_gate"], unit_gate, OFF["unit_gate"])
    return [v[name] for name in NAMES]


def write(path, t, vectors):
    """wrdata layout: every vector as a (scale, value) pair, no name line."""
    columns = []
    for vector in vectors:
        columns += [t, vector]
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{x: .6e}" for x in row) + "\n" for row in rows))


def log(dark):
    lines = ["stop_time_0 = 0.00011", "Total analysis time (seconds) = 1.5",
             "stop_time_1 = 0.00051", "Total analysis time (seconds) = 4.5"]
    if dark:
        lines += ["bias_time = 3E-05", "stop_time_dark = 9E-05",
                  "Total analysis time (seconds) = 2"]
    lines += [f"dark_start = {int(dark)}", "ramp_time = 1E-05"]
    return "\n".join(lines) + "\n"


def main(directory=Path(__file__).parent / "startup"):
    directory = Path(directory)
    directory.mkdir(exist_ok=True)

    for name, settling in RAMP_SETTLING.items():
        t = grid(RAMP, STOPS[name])
        write(directory / name, t, record(t, RAMP, settling, CODE_SHIFT[name]))

    # ibias arrives at 30 us on a supply that ramped over the first 10 us
    t = grid(BIAS, STOPS["startup_dark"])
    for name, settling in DARK_SETTLING.items():
        shift = CODE_SHIFT["startup_0"]
        write(directory / f"startup_dark_{name}", t, record(t, BIAS, settling, shift))
    write(directory / "startup_dark_unlit", t,
          record(t, BIAS, DARK_SETTLING["quick"], CODE_SHIFT["startup_0"],
                 unit_gate=RUNNING["unit_gate"] - 5e-3))

    # a run cut short at 60 us, and one with a word where a number belongs
    lines = (directory / "startup_0").read_text().splitlines(keepends=True)
    t = grid(RAMP, STOPS["startup_0"])
    (directory / "startup_0_short").write_text("".join(lines[:int(np.sum(t <= 60e-6))]))
    words = lines[20].split()
    words[5] = "nan(ind)"
    lines[20] = " ".join(words) + "\n"
    (directory / "startup_0_garbled").write_text("".join(lines))

    (directory / "run.log").write_text(log(dark=True))
    (directory / "run_no_dark.log").write_text(log(dark=False))


if __name__ == "__main__":
    main()
