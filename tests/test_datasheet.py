import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases" / "datasheet"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

import datasheet  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402


# figures

def test_read_printed_takes_named_figures():
    figures = datasheet.read_printed(CASES / "run_noise", datasheet.NOISE_FIGURES,
                                     logs=("run.txt",))
    assert figures == {"out_v": 1.6499, "noise_1khz_nv": 380.28,
                       "noise_100khz_nv": 111.12, "noise_rms_uv": 107.93}


def test_read_printed_names_a_missing_figure():
    with pytest.raises(MeasurementError, match="noise_rms_uv not printed"):
        datasheet.read_printed(CASES / "run_noise_missing", datasheet.NOISE_FIGURES,
                               logs=("run.txt",))


def test_read_printed_names_a_missing_log():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_printed(CASES / "run_noise", datasheet.NOISE_FIGURES)


def test_started_follower_passes():
    datasheet.check_started({"out_v": 1.6499}, 3.3, "tt")


def test_dark_follower_fails():
    with pytest.raises(MeasurementError, match="did not start"):
        datasheet.check_started({"out_v": 0.02}, 3.3, "tt")


# curves

def test_read_curve():
    freq, psrr = datasheet.read_curve(CASES / "psrr.txt", 1, 100e6)
    np.testing.assert_allclose(freq, [1, 1e2, 1e4, 1e6, 1e8])
    assert psrr[0] == 85.0


def test_read_curve_rejects_a_cut_record():
    with pytest.raises(MeasurementError, match="expected 1 to 1e\\+08"):
        datasheet.read_curve(CASES / "psrr_cut.txt", 1, 100e6)


def test_read_curve_rejects_a_repeated_point():
    with pytest.raises(MeasurementError, match="does not increase"):
        datasheet.read_curve(CASES / "psrr_repeated.txt", 1, 100e6)


def test_read_curve_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_curve(tmp_path / "psrr", 1, 100e6)


def test_read_step():
    t, v_in, v_out = datasheet.read_step(CASES / "settle.txt")
    assert len(t) == 8
    assert v_in[2] == 2.15
    assert v_out[-1] == 1.1499


def test_read_step_rejects_a_record_that_stops_early():
    with pytest.raises(MeasurementError, match="ends at"):
        datasheet.read_step(CASES / "settle_cut.txt")


def test_read_offsets():
    offsets = datasheet.read_offsets(CASES / "trim", samples=2, log="command.txt")
    np.testing.assert_allclose(offsets["offset_untrimmed_mv"], [3.351, 1.27])
    np.testing.assert_allclose(offsets["offset_trimmed_mv"], [0.1374, 0.0549])


def test_read_offsets_needs_every_sample():
    with pytest.raises(MeasurementError, match="tt_sample_3.*no such file"):
        datasheet.read_offsets(CASES / "trim", samples=3, log="command.txt")


def test_read_offsets_needs_both_figures():
    with pytest.raises(MeasurementError, match="offset_trimmed_mv not printed"):
        datasheet.read_offsets(CASES / "trim_missing", samples=1, log="command.txt")


# model bench levels

def test_read_levels():
    columns = datasheet.read_levels(CASES / "model" / "tt" / "levels.csv")
    np.testing.assert_allclose(columns["level_v"], [0.1, 1.65, 3.2])
    np.testing.assert_allclose(columns["pm_model_deg"], [69.5, 67.0, 68.0])


@pytest.mark.parametrize("name, message", [
    ("levels_header.csv", "header"),
    ("levels_word.csv", "line 3 is not all numbers"),
    ("levels_short_line.csv", "line 3 has 3 fields"),
    ("levels_one_line.csv", "1 data lines"),
    ("levels_nan.csv", "nan or inf"),
    ("absent.csv", "no such file; the model bench writes it"),
])
def test_read_levels_rejects(name, message):
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_levels(CASES / name)


def test_ugf_pm_drawn_from_the_model_levels(tmp_path):
    record = datasheet.Record("ugf_pm", "", "", "")
    datasheet.make_ugf_pm(record, tmp_path, model_runs=CASES / "model")
    assert (tmp_path / "ugf_pm.png").stat().st_size > 0
    assert [where for where, _ in record.rows] == list(datasheet.CORNERS)
    assert record.rows[0][1]["least_ugf_extracted_khz"] == 820.0


def test_missing_levels_fail_by_name_and_leave_no_picture(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "MODEL_RUNS", tmp_path / "model")
    (tmp_path / "ugf_pm.png").write_bytes(b"old")
    record = datasheet.make("ugf_pm", "abc1234", "2026-01-01", doc=tmp_path)
    assert "model/tt/levels.csv: no such file" in record.error
    assert record.rows == []
    assert not (tmp_path / "ugf_pm.png").exists()


# record

def test_record_keeps_earlier_sections_and_failures(tmp_path):
    path = tmp_path / "curves.rst"
    made = datasheet.Record("noise", "Noise.", "tt", "runs", "abc1234", "2026-01-01",
                            rows=[("tt", {"noise_rms_uv": 107.93})])
    datasheet.write_record({"noise": made}, path)
    failed = datasheet.Record("psrr", "PSRR.", "tt", "runs", "abc1234 with local changes",
                              "2026-01-02", error="signoff sim psrr exited with 1: stalled")
    datasheet.write_record({"psrr": failed}, path)

    text = path.read_text()
    assert text.splitlines()[0].startswith(".. Generated by benches/datasheet.py")
    assert ":Result: made" in text and "107.93" in text
    assert ":Result: failed, signoff sim psrr exited with 1: stalled" in text
    assert text.count(".. curve: ") == len(datasheet.CURVES)
    assert "doc/step.png\n------------\n\nNot made by the generator yet." in text


# runs, with signoff replaced

def fake_signoff(monkeypatch, tmp_path, code, said):
    def run(command, **_):
        return datasheet.subprocess.CompletedProcess(command, code, said, "")

    monkeypatch.setattr(datasheet, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(datasheet.subprocess, "run", run)


def test_failed_sim_is_recorded_with_its_reason(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, tmp_path, 1,
                 "psrr tt: ngspice: Error: Transient op failed, timestep too small\n"
                 "Not a sign-off. Configured netlists; runs in build/x/spec\n")
    record = datasheet.make("psrr", "abc1234", "2026-01-01", doc=tmp_path)
    assert record.error == ("signoff sim psrr exited with 1: psrr tt: ngspice: Error: "
                            "Transient op failed, timestep too small")
    assert not (tmp_path / "psrr.png").exists()


def test_sim_that_leaves_no_figures_fails(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, tmp_path, 0, "")
    record = datasheet.make("noise", "abc1234", "2026-01-01", doc=tmp_path)
    assert "run.log: no such file" in record.error
    assert not (tmp_path / "noise.png").exists()


SIM_SAID = """trim tt mismatch: offset_trimmed_mv=0.01776..0.2905(sigma 0.086)
row offset_trimmed, met: 0.2905 mV (at most 0.5) at tt sample 4; 20 values from 0.01776 to 0.2905
row offset_untrimmed, measured: 5.761 mV (no limit) at tt sample 1; 20 values from 0.2927 to 10.19
row offset_trimmed_rails, not measured: 20 of 20 runs gave no value: at tt sample 1, no line
Not a sign-off. Configured netlists; runs in build/datasheet/offset_trim/spec
"""


def test_failed_rows_are_those_neither_met_nor_measured():
    assert datasheet.failed_rows(SIM_SAID) == {"offset_trimmed_rails"}


def test_a_missed_row_counts_as_failed():
    said = SIM_SAID.replace("row offset_trimmed, met:", "row offset_trimmed, missed:")
    assert datasheet.failed_rows(said) == {"offset_trimmed", "offset_trimmed_rails"}


def test_sim_without_rows_fails():
    with pytest.raises(datasheet.CurveError, match="no row"):
        datasheet.failed_rows("ngspice stopped\n")
