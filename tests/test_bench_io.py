import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from bench_io import (analysis_seconds, check_running, level_state,  # noqa: E402
                      printed, read_vectors, running_state, state_line, switch_margin,
                      tails_at_it)
from dc_readings import probe  # noqa: E402
from loop_post import level_lines, report  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402


def test_read_vectors_splits_pairs():
    t, (first, second) = read_vectors(CASES / "startup_pairs.dat", 2)
    np.testing.assert_allclose(t, [0, 1e-6, 2e-6])
    np.testing.assert_allclose(first, [1.0, 1.1, 1.2])
    np.testing.assert_allclose(second, [2.0, 2.1, 2.2])


def test_read_vectors_rejects_unshared_scale():
    with pytest.raises(MeasurementError, match="shared scale"):
        read_vectors(CASES / "startup_pairs_skewed.dat", 2)


def test_read_vectors_rejects_wrong_count():
    with pytest.raises(MeasurementError, match="columns"):
        read_vectors(CASES / "startup_pairs.dat", 3)


def test_read_vectors_missing_file():
    with pytest.raises(MeasurementError, match="no such file"):
        read_vectors(CASES / "absent.dat", 2)


def test_level_lines_reads_levels():
    rows = level_lines('noise\n"level 3 0.25 0.2499 0.71 2.53 2.47 2.44 0.83 0.76 0.001 2.39 0.26"\n')
    index, level, v = rows[0]
    assert (index, level) == (3, 0.25)
    assert v["out"] == 0.2499 and v["fa"] == 2.47 and v["swh"] == 0.26


@pytest.mark.parametrize("case", ["loop_log_garbled.log", "loop_log_short.log"])
def test_level_lines_rejects_garbled_logs(case):
    with pytest.raises(MeasurementError, match="level line"):
        level_lines((CASES / case).read_text())


def test_level_lines_rejects_empty_log():
    with pytest.raises(MeasurementError, match="no level lines"):
        level_lines("Doing analysis\n")


def test_printed_finds_a_figure():
    assert printed("x\nsteps = 61\n", "steps") == 61


def test_printed_missing_or_garbled():
    with pytest.raises(MeasurementError, match="does not print"):
        printed("x = 1\n", "steps")
    with pytest.raises(MeasurementError, match="steps"):
        printed("steps = many\n", "steps")


def test_printed_rejects_nan():
    with pytest.raises(MeasurementError, match="nan"):
        printed("steps = nan\n", "steps")


RUNNING = {"ibias": 0.71, "bp_tail": 2.53, "fa": 2.436, "sf1": 2.440, "fb": 0.768,
           "sf3": 0.767, "su": 0.001, "swl": 2.95, "swh": 0.30}


def test_running_state_holds():
    assert all(running_state(RUNNING, 27).values())
    check_running(RUNNING, 27, "test")


@pytest.mark.parametrize("node, value, part", [
    ("fa", 2.470, "floating source, top"),
    ("fa", 2.410, "floating source, top"),
    ("sf3", 0.790, "floating source, bottom"),
    ("su", 0.60, "start-up branch"),
    ("swh", 0.60, "N tail"),
    ("swl", 2.60, "P tail"),
])
def test_running_state_names_the_failed_part(node, value, part):
    state = running_state(dict(RUNNING, **{node: value}), 27)
    assert [name for name, held in state.items() if not held] == [part]
    with pytest.raises(MeasurementError, match=part):
        check_running(dict(RUNNING, **{node: value}), 27, "test")


def test_running_state_on_arrays():
    v = {name: np.array([value, value]) for name, value in RUNNING.items()}
    v["su"] = np.array([1.2, 0.001])
    state = running_state(v, 27)
    assert state["start-up branch"].tolist() == [False, True]


# the loop bench's state at 3.2 V, tt: the P tail switched into the N pair
HIGH_RAIL = dict(RUNNING, fa=2.356, sf1=2.440, fb=0.735, sf3=0.767, swl=2.941, swh=0.788)


def test_level_state_holds_at_a_rail_where_mid_supply_fails():
    assert all(level_state(HIGH_RAIL, 27).values())
    check_running(HIGH_RAIL, 27, "test", any_level=True)
    with pytest.raises(MeasurementError, match="floating source, top.*N tail"):
        check_running(HIGH_RAIL, 27, "test")


@pytest.mark.parametrize("changes, part", [
    ({"swl": 2.30}, "a tail at It"),
    ({"fa": 2.60}, "floating source, top"),
    ({"fa": 2.28}, "floating source, top"),
    ({"fb": 0.55, "su": 0.0}, "floating source, bottom"),
    ({"su": 0.60}, "start-up branch"),
])
def test_level_state_names_the_failed_part(changes, part):
    v = dict(HIGH_RAIL, **changes)
    assert [name for name, held in level_state(v, 27).items() if not held] == [part]
    with pytest.raises(MeasurementError, match=part):
        check_running(v, 27, "test", any_level=True)


def test_switch_margin_follows_temperature():
    assert switch_margin(27) == pytest.approx(0.1552, abs=1e-4)
    assert switch_margin(-40) < switch_margin(27) < switch_margin(85)


def test_tails_judged_at_the_corner_temperature():
    # 0.15 V inside the diode passes when cold and fails when hot
    v = dict(RUNNING, swh=RUNNING["ibias"] - 0.15)
    assert tails_at_it(v, -40)["N tail"]
    assert not tails_at_it(v, 85)["N tail"]
    v = dict(RUNNING, swl=RUNNING["bp_tail"] + 0.15)
    assert tails_at_it(v, -40)["P tail"]
    assert not tails_at_it(v, 85)["P tail"]


def test_state_line_reads_quoted_vector():
    v = state_line('x\n"state 1 2.5"\n', "state", ("a", "b"))
    assert v == {"a": 1.0, "b": 2.5}


@pytest.mark.parametrize("log, message", [
    ("nothing\n", "0 state lines"),
    ("state 1 2\nstate 1 2\n", "2 state lines"),
    ("state 1\n", "expected 2"),
    ("state 1 nan\n", "expected 2"),
    ("state 1 two\n", "unreadable"),
])
def test_state_line_rejects_missing_or_garbled(log, message):
    with pytest.raises(MeasurementError, match=message):
        state_line(log, "state", ("a", "b"))


def test_probe_names_on_schematic_and_extraction():
    schematic = (CASES / "netlist_schematic.spice").read_text()
    extracted = (CASES / "netlist_extracted.spice").read_text()
    assert probe(schematic, "fa") == "xdut.xsumming.fa"
    assert probe(extracted, "fa") == "xdut.xsumming_fa"
    assert probe(schematic, "swl") == "xdut.xinput.swl"
    assert probe(extracted, "swl") == "xdut.xinput_swl"
    assert probe(schematic, "bp_tail") == probe(extracted, "bp_tail") == "xdut.bp_tail"
    assert probe(extracted, "ibias") == "ibias"


def test_probe_rejects_another_cell():
    with pytest.raises(MeasurementError, match="angle_rail"):
        probe((CASES / "netlist_other_cell.spice").read_text(), "fa")


def test_release_is_the_highest_failing_supply():
    from brownout_post import release
    vdd = np.array([2.4, 2.5, 2.6, 2.7, 2.8, 2.9, 3.0])
    ok = np.array([False, True, False, True, True, True, True])
    assert release(vdd, ok, np.ones(7, bool), "test") == 2.6
    assert release(vdd[::-1], ok, np.ones(7, bool), "test") == 3.0


def test_release_with_tails_never_lost_is_the_segment_start():
    from brownout_post import release
    vdd = np.array([2.4, 2.7, 3.0])
    assert release(vdd, np.ones(3, bool), np.ones(3, bool), "test") == 2.4


def test_release_fails_when_tails_never_return():
    from brownout_post import release
    vdd = np.array([2.4, 2.7, 3.0])
    with pytest.raises(MeasurementError, match="top of the ramp"):
        release(vdd, np.array([True, True, False]), np.ones(3, bool), "test")


def test_dac_lit_needs_a_full_scale_shift_either_way():
    from startup_post import dac_lit
    assert dac_lit(1.65, 1.6674)
    assert dac_lit(1.6674, 1.65)
    assert not dac_lit(1.65, 1.6549)
    assert not dac_lit(1.65, 1.65)


def test_code_zero_must_follow_either_way():
    from startup_post import follows
    assert follows(0.2e-3) and follows(-4.9e-3)
    assert not follows(5.1e-3) and not follows(-10e-3)


def test_analysis_seconds_sums_every_reset():
    log = ("Total analysis time (seconds) = 2.5\nlevel 0\n"
           "Total analysis time (seconds) = 1.25\nTotal elapsed time (seconds) = 9\n")
    assert analysis_seconds(log) == 3.75


def test_analysis_seconds_missing():
    with pytest.raises(MeasurementError, match="no analysis time"):
        analysis_seconds("Total elapsed time (seconds) = 9\n")


@pytest.mark.parametrize("value", ["nan", "-1", "2,5"])
def test_analysis_seconds_garbled(value):
    with pytest.raises(MeasurementError, match="analysis time"):
        analysis_seconds(f"Total analysis time (seconds) = {value}\n")


def loop_entry(level, v, a0=1e4, poles=(100.0, 1e8)):
    freq = np.logspace(-2, 8, 201)
    gain = a0 * np.ones(len(freq), complex)
    for pole in poles:
        gain = gain / (1 + 1j * freq / pole)
    return level, dict(v, out=level), freq, gain


def test_report_prints_the_worst_levels(capsys):
    report([loop_entry(1.65, RUNNING), loop_entry(3.2, HIGH_RAIL, a0=2e4)], 3.3, 27)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(figures["ugf_ratio"]) == pytest.approx(2.0, rel=0.01)
    assert float(figures["ugf_min_level_v"]) == 1.65
    assert float(figures["ugf_max_level_v"]) == 3.2


def test_report_refuses_a_level_that_does_not_follow():
    level, v, freq, gain = loop_entry(1.65, RUNNING)
    with pytest.raises(MeasurementError, match="not following"):
        report([(level, dict(v, out=1.70), freq, gain)], 3.3, 27)
