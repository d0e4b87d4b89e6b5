import os
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

import dc_readings  # noqa: E402
from dc_readings import DWELL, MAX_POINTS, START, Session, session_reading  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402

# transcripts of one drift session (tt sample 1, extraction): its start at 27 C, the
# reading of code 40 after code 48, and the start at -40 C after the search
START_TEXT = (CASES / "session_start.txt").read_text()
STEP_TEXT = (CASES / "session_step.txt").read_text()
TEMPERATURE_TEXT = (CASES / "session_temperature.txt").read_text()
STEP_AFTER = 5.11512e-05 + DWELL


def test_start_reads_the_operating_point():
    error, stop, points, state = session_reading(START_TEXT, 0, START, fresh=True)
    assert error == 0.00214809
    assert stop == pytest.approx(1.0512e-06)
    assert points == 12
    assert state["ibias"] == 0.709251
    assert state["swh"] == 0.303361


def test_step_reads_its_code_after_the_dwell():
    error, stop, points, state = session_reading(STEP_TEXT, 40, STEP_AFTER, fresh=False)
    assert error == -0.00220615
    assert stop == pytest.approx(0.000101251)
    assert points == 154
    assert state["swl"] == 2.95478


def test_start_at_another_temperature_reads_its_operating_point():
    # ngspice warns that the stop lies in the past of the paused run, and reports the
    # pause as non-convergence, yet the new run stops where it should
    error, stop, points, _ = session_reading(TEMPERATURE_TEXT, 36, START, fresh=True)
    assert error == 9.22472e-05
    assert stop == pytest.approx(1.0512e-06)
    assert points == 12


def test_reading_for_another_code_fails():
    with pytest.raises(MeasurementError, match="not 8"):
        session_reading(STEP_TEXT, 8, STEP_AFTER, fresh=False)


@pytest.mark.parametrize("after", [1.02e-04, 0.99e-04])
def test_pause_away_from_the_dwell_fails(after):
    with pytest.raises(MeasurementError, match="not within a step"):
        session_reading(STEP_TEXT, 40, after, fresh=False)


def test_step_that_started_from_zero_again_fails():
    text = STEP_TEXT.replace("simulation interrupted",
                             "Note: Transient op started\nsimulation interrupted")
    with pytest.raises(MeasurementError, match="started again"):
        session_reading(text, 40, STEP_AFTER, fresh=False)


def test_transient_that_ran_past_its_stop_fails():
    text = STEP_TEXT.replace("17: condition met: stop  when time > 0.000101151\n", "")
    with pytest.raises(MeasurementError, match="did not stop"):
        session_reading(text, 40, STEP_AFTER, fresh=False)


def test_transient_that_ran_out_of_points_fails():
    text = STEP_TEXT.replace("17: condition met: stop  when time > 0.000101151",
                             f"17: condition met: stop  after {83 + MAX_POINTS}")
    with pytest.raises(MeasurementError, match=f"took {MAX_POINTS} points"):
        session_reading(text, 40, STEP_AFTER, fresh=False)


def test_error_line_fails():
    text = STEP_TEXT.replace("simulation interrupted",
                             "Error: timestep too small\nsimulation interrupted")
    with pytest.raises(MeasurementError, match="timestep too small"):
        session_reading(text, 40, STEP_AFTER, fresh=False)


def test_commands_echoed_at_the_prompt_are_not_output():
    text = "ngspice 7 -> let error = 1\n" + STEP_TEXT
    assert session_reading(text, 40, STEP_AFTER, fresh=False)[0] == -0.00220615


def test_missing_state_fails():
    text = "\n".join(line for line in STEP_TEXT.splitlines() if "state 0." not in line)
    with pytest.raises(MeasurementError, match="0 state lines"):
        session_reading(text, 40, STEP_AFTER, fresh=False)


def test_second_reading_fails():
    text = STEP_TEXT + "\nreading 40 0.000101251 -0.00220615 154\n"
    with pytest.raises(MeasurementError, match="2 reading lines"):
        session_reading(text, 40, STEP_AFTER, fresh=False)


def test_garbled_reading_fails():
    text = STEP_TEXT.replace("reading 40 0.000101251 -0.00220615 154",
                             "reading 40 0.000101251 nan 154")
    with pytest.raises(MeasurementError, match="finite"):
        session_reading(text, 40, STEP_AFTER, fresh=False)


# The session's process, with a stand-in for ngspice that answers each marker and then
# misbehaves as the test asks.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
mode = os.environ["FAKE_NGSPICE"]
if mode == "dead":
    sys.exit(3)
for line in sys.stdin:
    command = line.strip()
    if command.startswith("tran"):
        if mode == "crash":
            sys.exit(139)
        if mode == "crawl":
            print("14: condition met: stop  after 2000")
    if command.startswith("echo mark"):
        print(command.split()[1], flush=True)
    if command == "quit":
        break
"""


@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    ngspice.chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt angle_rail vdd vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(dc_readings, "spiceinit", lambda folder: None)
    return monkeypatch


@pytest.mark.parametrize("mode, message", [
    ("dead", "ngspice (exited|stopped)"),
    ("crash", "stopped before it finished"),
    ("silent", "did not stop at its reading"),
    ("crawl", f"took {MAX_POINTS} points"),
])
def test_session_that_goes_wrong_raises(fake_run, mode, message):
    fake_run.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(MeasurementError, match=message):
        with Session("readings") as session:
            session.read(0)
    assert session.process is None


def test_session_counts_its_readings(fake_run):
    fake_run.setenv("FAKE_NGSPICE", "silent")
    session = Session("readings")
    session.count = dc_readings.MAX_READINGS
    with pytest.raises(MeasurementError, match="more than"):
        session.read(0)
    assert session.process is None
