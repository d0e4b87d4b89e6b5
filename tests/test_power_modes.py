import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

import powerdown_post  # noqa: E402
import wake_post  # noqa: E402
from powerdown_post import entry_steps  # noqa: E402
from wake_post import excursion, landing  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402

VDD = 3.3
TEMP = 27.0


# excursion

def test_excursion_below_a_downward_span():
    out = np.array([2.0, 1.97, 1.5, 1.48, 1.5])
    assert excursion(out, 2.0, 1.5) == pytest.approx(0.02)


def test_excursion_is_the_same_for_an_upward_span():
    out = np.array([1.5, 1.48, 2.0, 2.03, 2.0])
    assert excursion(out, 1.5, 2.0) == pytest.approx(0.03)


def test_excursion_of_a_held_wake_doubles_with_its_dip():
    dip = np.array([0.0, -0.01, -0.025, -0.01, 0.0])
    once = excursion(3.2 + dip, 3.2, 3.2)
    assert once == pytest.approx(0.025)
    assert excursion(3.2 + 2 * dip, 3.2, 3.2) == pytest.approx(2 * once)


def test_excursion_inside_the_span_is_zero():
    out = np.linspace(1.0, 2.0, 11)
    assert excursion(out, 1.0, 2.0) == 0.0


# landing

def landed(error=0.0, shift_after=0.015, shift_before=0.015, sign_after=-0.015):
    errors = {name: error for name in wake_post.WAKES}
    finals, befores = {}, {}
    for name in wake_post.WAKES:
        finals[(0, name)] = 1.0
        finals[(1, name)] = 1.0 + shift_after
        finals[(2, name)] = 1.0 + sign_after
    for name in wake_post.BEFORE:
        befores[(0, name)] = 1.0
        befores[(1, name)] = 1.0 + shift_before
        befores[(2, name)] = 1.0 - 0.015
    return landing(errors, finals, befores)


def test_wakes_that_land_where_they_left_have_no_fault():
    assert landed() == {}


def test_code_0_error_over_the_follow_row_is_a_fault():
    faults = landed(error=0.006)
    assert set(faults) == set(wake_post.WAKES)
    assert "from its input" in faults["held_mid"][0]


def test_error_of_either_sign_counts():
    assert set(landed(error=-0.006)) == set(wake_post.WAKES)


def test_shift_off_by_two_millivolts_is_a_fault():
    faults = landed(shift_after=0.017)
    assert all("shift 17 mV after the wake, 15 mV before" in found[0]
               for found in faults.values())


def test_shift_within_a_millivolt_lands():
    assert landed(shift_after=0.0155) == {}


def test_dark_dac_after_a_wake_is_a_fault():
    faults = landed(sign_after=-0.002)
    assert all(any("sign set: the trim DAC is dark" in fault for fault in found)
               for found in faults.values())


# the whole post on a made-up run

WINDOW = 25e-6
STARTS = {"held_low": 40e-6, "held_high": 95e-6, "down": 220e-6, "up": 255e-6,
          "held_mid": 310e-6, "pulse": 335.2e-6, "short": 361.2e-6}
READINGS = {"before_low": 30e-6, "before_high": 85e-6, "before_mid": 300e-6}
LEVELS = {"held_low": 0.1, "held_high": VDD - 0.1, "down": 0.1, "up": VDD - 0.1,
          "held_mid": VDD / 2, "pulse": VDD / 2, "short": 0.1}


def record(shift, dip=0.0, dip_wake="held_high", settle=3e-6):
    """A wrdata record of every saved vector: the input at each wake's level, the output
    following with `shift`, and at dip_wake a dip of `dip` that is gone after `settle`."""
    # every pd edge is a breakpoint of the simulator, so the record holds it exactly
    grid = np.arange(0.0, max(STARTS.values()) + WINDOW + 1e-6, 0.1e-6)
    t = np.unique(np.concatenate([grid, list(STARTS.values())]))
    src = np.full_like(t, VDD / 2)
    for name, start in sorted(STARTS.items(), key=lambda item: item[1]):
        src[t >= start - 0.5e-6] = LEVELS[name]
    out = src + shift
    start = STARTS[dip_wake]
    inside = (t > start) & (t < start + settle)
    out[inside] -= dip * np.sin(np.pi * (t[inside] - start) / settle)
    v = {"src": src, "out": out, "ibias": np.full_like(t, 0.7),
         "bp_tail": np.full_like(t, 2.6), "fa": np.full_like(t, 2.4),
         "sf1": np.full_like(t, 2.4), "fb": np.full_like(t, 0.8),
         "sf3": np.full_like(t, 0.8), "su": np.full_like(t, 0.1),
         "swl": np.full_like(t, 3.0), "swh": np.full_like(t, 0.3),
         "unit_gate": np.full_like(t, 0.55), "tp": np.full_like(t, 2.9),
         "vref_hi": np.full_like(t, 2.1), "vref_lo": np.full_like(t, 1.2)}
    columns = []
    for name in wake_post.NAMES:
        columns += [t, v[name]]
    return np.column_stack(columns)


def run_folder(tmp_path, monkeypatch, records):
    lines = [f"window_s = {WINDOW:g}"]
    lines += [f"{name}_s = {value:g}" for name, value in {**STARTS, **READINGS}.items()]
    lines += ["Total analysis time (seconds) = 1.5"] * 3
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    for index, data in enumerate(records):
        np.savetxt(tmp_path / f"wake_{index}", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMP))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def figures(text):
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


def test_made_up_run_gives_its_dip_and_settling_time(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch,
               [record(0.0, dip=0.03), record(0.015), record(-0.015)])
    wake_post.main()
    found = figures(capsys.readouterr().out)
    assert found["excursion_mv"] == pytest.approx(30, abs=0.1)
    assert found["excursion_held_high_code_0_mv"] == pytest.approx(30, abs=0.1)
    assert found["excursion_held_low_code_0_mv"] == 0
    # out is back within 1 mV of its end 0.1 us before the dip ends
    assert found["wake_us"] == pytest.approx(2.9, abs=0.15)
    assert found["tp_min_v"] == pytest.approx(2.9)


def test_made_up_run_that_lands_wrong_takes_the_whole_window(tmp_path, monkeypatch, capsys):
    shifted = record(0.015)
    late = STARTS["held_mid"] + 20e-6
    rows = (shifted[:, 0] > late) & (shifted[:, 0] <= STARTS["held_mid"] + WINDOW)
    shifted[rows, 3] += 0.004
    run_folder(tmp_path, monkeypatch, [record(0.0), shifted, record(-0.015)])
    wake_post.main()
    text = capsys.readouterr().out
    assert "wake held_mid lands wrong: full scale: shift 19 mV after the wake" in text
    assert figures(text)["wake_us"] == pytest.approx(WINDOW * 1e6)


def test_short_record_fails(tmp_path, monkeypatch):
    short = record(0.015)
    run_folder(tmp_path, monkeypatch, [record(0.0), short[: len(short) // 2], record(-0.015)])
    with pytest.raises(MeasurementError, match="the record ends at"):
        wake_post.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, [record(0.0), record(0.015), record(-0.015)])
    path = tmp_path / "wake_2"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan(ind)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        wake_post.main()


def test_log_without_a_wake_time_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, [record(0.0), record(0.015), record(-0.015)])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("pulse_s", "pulse_time"))
    with pytest.raises(MeasurementError, match="does not print pulse_s"):
        wake_post.main()


# power-down entry

def entry(level, held, end, high=None, low=None):
    return [level, held, end, max(held, end) if high is None else high,
            min(held, end) if low is None else low]


def test_entry_step_and_peak():
    found = [entry(0.1, 0.1, 0.1012, high=0.1015), entry(VDD / 2, 1.65, 1.65, low=1.636),
             entry(VDD - 0.1, 3.2, 3.193)]
    steps, peaks = entry_steps(found, VDD)
    assert steps == pytest.approx([0.0012, 0.0, 0.007])
    assert peaks == pytest.approx([0.0015, 0.014, 0.007])


def test_entry_lines_in_any_order():
    found = [entry(VDD - 0.1, 3.2, 3.19), entry(0.1, 0.1, 0.102), entry(VDD / 2, 1.65, 1.651)]
    steps, _ = entry_steps(found, VDD)
    assert steps == pytest.approx([0.002, 0.001, 0.01])


def test_entry_step_doubles():
    once = entry_steps([entry(0.1, 0.1, 0.103), entry(VDD / 2, 1.65, 1.65),
                        entry(VDD - 0.1, 3.2, 3.2)], VDD)[0][0]
    twice = entry_steps([entry(0.1, 0.1, 0.106), entry(VDD / 2, 1.65, 1.65),
                         entry(VDD - 0.1, 3.2, 3.2)], VDD)[0][0]
    assert twice == pytest.approx(2 * once)


def test_missing_entry_level_fails():
    with pytest.raises(MeasurementError, match="expected 0.1 V, mid-supply"):
        entry_steps([entry(0.1, 0.1, 0.1), entry(VDD / 2, 1.65, 1.65)], VDD)


def test_entry_level_outside_its_own_extremes_fails():
    found = [entry(0.1, 0.1, 0.1, high=0.1, low=0.11), entry(VDD / 2, 1.65, 1.65),
             entry(VDD - 0.1, 3.2, 3.2)]
    with pytest.raises(MeasurementError, match="outside"):
        entry_steps(found, VDD)


POWERDOWN_LOG = """case 0 0.52 1.65 0 0
case 1 0.61 1.2 0 0
case 2 0.48 1.65 0 0
case 3 0.5 1.65 -0.3 0.4
entry 1.65 1.65 1.6502 1.651 1.636
entry 0.1 0.1 0.1011 0.1015 0.099
entry 3.2 3.2 3.1992 3.2 3.185
Total analysis time (seconds) = 2.0
"""


def powerdown_run(tmp_path, monkeypatch, log):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_powerdown_post_known_answer(tmp_path, monkeypatch, capsys):
    powerdown_run(tmp_path, monkeypatch, POWERDOWN_LOG)
    powerdown_post.main()
    found = figures(capsys.readouterr().out)
    assert found["idd_ua"] == pytest.approx(0.61)
    assert found["out_leak_na"] == pytest.approx(0.4)
    assert found["entry_step_mv"] == pytest.approx(1.1)
    assert found["entry_step_high_mv"] == pytest.approx(0.8)
    assert found["entry_peak_mv"] == pytest.approx(15)


def test_powerdown_post_with_a_garbled_line_fails(tmp_path, monkeypatch):
    powerdown_run(tmp_path, monkeypatch, POWERDOWN_LOG.replace("0.1011", "0.10x1"))
    with pytest.raises(MeasurementError, match="unreadable entry line"):
        powerdown_post.main()


def test_powerdown_post_with_a_case_missing_fails(tmp_path, monkeypatch):
    log = "\n".join(line for line in POWERDOWN_LOG.splitlines() if not line.startswith("case 2"))
    powerdown_run(tmp_path, monkeypatch, log)
    with pytest.raises(MeasurementError, match="case lines out of order"):
        powerdown_post.main()


def test_powerdown_post_without_entry_lines_fails(tmp_path, monkeypatch):
    log = "\n".join(line for line in POWERDOWN_LOG.splitlines() if not line.startswith("entry"))
    powerdown_run(tmp_path, monkeypatch, log)
    with pytest.raises(MeasurementError, match="no entry lines"):
        powerdown_post.main()
