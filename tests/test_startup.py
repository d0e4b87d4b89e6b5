import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases" / "startup"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from startup_post import NAMES, dark_at, gate_lit, judge, read_record  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402

RAMP = 10e-6


def run_folder(tmp_path, dark="startup_dark_slow", log="run.log", code_0="startup_0"):
    shutil.copy(CASES / log, tmp_path / "run.log")
    shutil.copy(CASES / code_0, tmp_path / "startup_0")
    shutil.copy(CASES / "startup_1", tmp_path / "startup_1")
    if dark:
        shutil.copy(CASES / dark, tmp_path / "startup_dark")
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_known_settled_times(tmp_path, capsys):
    worst = judge(run_folder(tmp_path), RAMP, 27)
    printed = figures(capsys.readouterr().out)
    assert printed["settled_code_0_us"] == pytest.approx(6, abs=0.01)
    assert printed["settled_full_scale_us"] == pytest.approx(9, abs=0.01)
    assert printed["settled_dark_us"] == pytest.approx(12, abs=0.01)
    assert printed["settled_us"] == pytest.approx(12, abs=0.01)
    assert worst == pytest.approx(12e-6, abs=1e-8)


def test_dark_start_readings(tmp_path, capsys):
    judge(run_folder(tmp_path), RAMP, 27)
    printed = figures(capsys.readouterr().out)
    assert printed["dark_fa_above_mv"] == pytest.approx(444, abs=0.5)
    assert printed["dark_fb_below_mv"] == pytest.approx(418.3, abs=0.5)
    assert printed["final_error_dark_mv"] == pytest.approx(-0.05, abs=1e-3)
    assert printed["dac_shift_mv"] == pytest.approx(17.85, abs=0.01)


def test_worst_is_the_ramp_when_the_dark_start_is_quick(tmp_path, capsys):
    judge(run_folder(tmp_path, dark="startup_dark_quick"), RAMP, 27)
    printed = figures(capsys.readouterr().out)
    assert printed["settled_dark_us"] == pytest.approx(3, abs=0.01)
    assert printed["settled_us"] == pytest.approx(9, abs=0.01)


def test_run_without_a_dark_start(tmp_path, capsys):
    judge(run_folder(tmp_path, dark=None, log="run_no_dark.log"), RAMP, 27)
    printed = figures(capsys.readouterr().out)
    assert "settled_dark_us" not in printed
    assert printed["settled_us"] == pytest.approx(9, abs=0.01)


def test_dark_start_with_an_unlit_dac_fails_the_row(tmp_path, capsys):
    worst = judge(run_folder(tmp_path, dark="startup_dark_unlit"), RAMP, 27)
    out = capsys.readouterr().out
    assert "dark start: the trim DAC is dark" in out
    assert worst == pytest.approx(60e-6, abs=1e-8)


def test_missing_dark_record(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        judge(run_folder(tmp_path, dark=None), RAMP, 27)


def test_record_shorter_than_its_run(tmp_path):
    with pytest.raises(MeasurementError, match="before the run's stop time"):
        judge(run_folder(tmp_path, code_0="startup_0_short"), RAMP, 27)


def test_garbled_record(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        judge(run_folder(tmp_path, code_0="startup_0_garbled"), RAMP, 27)


def test_log_without_stop_time(tmp_path):
    folder = run_folder(tmp_path)
    log = (folder / "run.log").read_text().replace("stop_time_dark", "stop_dark")
    (folder / "run.log").write_text(log)
    with pytest.raises(MeasurementError, match="stop_time_dark"):
        judge(folder, RAMP, 27)


def test_read_record_accepts_the_stop_time():
    t, v = read_record(CASES / "startup_0", 110e-6)
    assert t[-1] == pytest.approx(110e-6)
    assert set(v) == set(NAMES)
    with pytest.raises(MeasurementError, match="record ends at 0.00011 s"):
        read_record(CASES / "startup_0", 120e-6)


def dark_record(fa, fb):
    t = np.array([0, 30e-6, 90e-6])
    return t, {"fa": np.array([fa, fa, 2.436]), "fb": np.array([fb, fb, 0.768])}


def test_dark_at_accepts_mirrors_off():
    dark_at(*dark_record(2.88, 0.35), 30e-6)


@pytest.mark.parametrize("fa, fb", [
    (2.60, 0.35),  # fa only 164 mV above its running level
    (2.88, 0.60),  # fb only 168 mV below
    (1.99, 1.18),  # both off the other way
])
def test_dark_at_rejects_a_start_that_was_not_dark(fa, fb):
    with pytest.raises(MeasurementError, match="not dark"):
        dark_at(*dark_record(fa, fb), 30e-6)


def test_gate_lit_either_way():
    assert gate_lit(0.5459, 0.5449) and gate_lit(0.5449, 0.5459)
    assert not gate_lit(0.5459, 0.5419) and not gate_lit(0.5419, 0.5459)
