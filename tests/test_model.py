import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from anglerail import model as fit  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402
from bench_io import rows  # noqa: E402
from model import block_text  # noqa: E402


# a synthetic transconductor: two pairs handing over, with peaks at each handover
def synthetic_pairs(levels):
    n_share = 1 / (1 + np.exp(-(levels - 1.1) / 0.08))
    p_share = 1 / (1 + np.exp((levels - 2.2) / 0.08))
    gm_n = 16e-6 * n_share * (1 + 0.15 * np.exp(-((levels - 1.0) / 0.1) ** 2))
    gm_p = 16e-6 * p_share * (1 + 0.15 * np.exp(-((levels - 2.3) / 0.1) ** 2))
    return gm_n, gm_p


def miller_output(freq, cc, fp2, fz, gain=1.0):
    s = 2j * np.pi * freq
    return -gain * (1 - s / (2 * np.pi * fz)) / (s * cc * (1 + s / (2 * np.pi * fp2)))


def test_gm_table_returns_known_total():
    levels = fit.table_levels(3.3)
    gm_n, gm_p = synthetic_pairs(levels)
    total = fit.gm_table(levels, gm_n + 0j, -gm_p + 0j)
    np.testing.assert_allclose(total, gm_n + gm_p, rtol=1e-9)


def test_gm_table_catches_a_swapped_pair():
    levels = fit.table_levels(3.3)
    gm_n, gm_p = synthetic_pairs(levels)
    with pytest.raises(MeasurementError, match="P pair"):
        fit.gm_table(levels, gm_n, gm_p)


def test_gm_table_needs_nine_points():
    levels = np.linspace(0.1, 3.2, 8)
    with pytest.raises(MeasurementError, match="at least 9"):
        fit.gm_table(levels, np.full(8, 8e-6), np.full(8, -8e-6))


def test_table_is_coarser_than_the_comparison():
    for vdd in (3.0, 3.3, 3.6):
        table, levels = fit.table_levels(vdd), fit.comparison_levels(vdd)
        assert 9 <= len(table) < len(levels)
        assert levels[0] == pytest.approx(0.1) and levels[-1] == pytest.approx(vdd - 0.1)
        between = [level for level in levels if np.abs(table - level).min() > 5e-3]
        assert len(between) > len(levels) // 2


def test_comparison_at_both_ends_and_midway():
    table, levels = fit.table_levels(3.3), fit.comparison_levels(3.3)
    assert len(levels) == fit.TABLE_POINTS + 1
    assert levels[0] == 0.1 and levels[-1] == 3.2
    assert levels[1] == pytest.approx(0.1 + 3.1 / 48, abs=1e-6)
    np.testing.assert_allclose(levels[1:-1], (table[:-1] + table[1:]) / 2, atol=1e-6)


@pytest.mark.parametrize("vdd, count, last", [(3.0, 57, 2.9), (3.3, 63, 3.2), (3.6, 69, 3.5)])
def test_grid_every_50_mv(vdd, count, last):
    grid = fit.grid_levels(vdd)
    assert len(grid) == count and grid[0] == 0.1 and grid[-1] == last
    np.testing.assert_allclose(np.diff(grid), 0.05, atol=1e-9)
    with pytest.raises(MeasurementError, match="no input range"):
        fit.grid_levels(0.2)


def test_interpolation_between_points_stays_near_the_curve():
    levels = fit.table_levels(3.3)
    gm_n, gm_p = synthetic_pairs(levels)
    fine = fit.comparison_levels(3.3)
    exact_n, exact_p = synthetic_pairs(fine)
    taken = fit.interpolate(levels, gm_n + gm_p, fine)
    assert np.abs(taken / (exact_n + exact_p) - 1).max() < 0.05


def test_second_pole_returns_known_pole_and_zero():
    freq = np.logspace(np.log10(2e4), np.log10(3e7), 120)
    v_out = miller_output(freq, 2.5e-12, 4.4e6, 3.7e7, 0.98)
    fp2, fz, gain = fit.second_pole(freq, v_out, 2.5e-12)
    assert fp2 == pytest.approx(4.4e6, rel=0.02)
    assert fz == pytest.approx(3.7e7, rel=0.02)
    assert gain == pytest.approx(0.98, rel=0.02)


def test_second_pole_catches_a_capacitor_off_by_two():
    freq = np.logspace(np.log10(2e4), np.log10(3e7), 120)
    v_out = miller_output(freq, 2.5e-12, 4.4e6, 3.7e7)
    with pytest.raises(MeasurementError, match="not integrating"):
        fit.second_pole(freq, v_out, 5e-12)


def test_second_pole_catches_an_inverted_stage():
    freq = np.logspace(np.log10(2e4), np.log10(3e7), 120)
    v_out = -miller_output(freq, 2.5e-12, 4.4e6, 3.7e7)
    with pytest.raises(MeasurementError):
        fit.second_pole(freq, v_out, 2.5e-12)


def test_slew_currents_known_and_swapped():
    rise, fall = fit.slew_currents(0.1e-6, 4.1e-6, -2.9e-6)
    assert rise == pytest.approx(4e-6) and fall == pytest.approx(3e-6)
    with pytest.raises(MeasurementError, match="wrong sign"):
        fit.slew_currents(0.1e-6, -2.9e-6, 4.1e-6)


def test_trim_shifts_known_and_one_sided():
    offset0, clear, set_ = fit.trim_shifts(1e-3, 1e-3 + 31 * 0.5e-3, 1e-3 - 31 * 0.6e-3)
    assert offset0 == pytest.approx(1e-3)
    assert clear == pytest.approx(0.5e-3) and set_ == pytest.approx(-0.6e-3)
    with pytest.raises(MeasurementError, match="opposite"):
        fit.trim_shifts(1e-3, 2e-3, 3e-3)


def test_quiescent_gate_interpolates_in_log_current():
    gate = np.linspace(0.3, 0.9, 61)
    current = -1e-9 * np.exp(gate / 0.04)
    found = fit.quiescent_gate(gate, current, 14e-6)
    assert found == pytest.approx(0.04 * np.log(14e-6 / 1e-9), abs=1e-4)
    with pytest.raises(MeasurementError, match="not"):
        fit.quiescent_gate(gate, current, 100.0)


def test_agreement_factor_of_two_is_caught():
    levels = fit.comparison_levels(3.3)
    ugf = np.full(len(levels), 900e3)
    model = ugf.copy()
    model[10] *= 2
    result = fit.agreement(levels, ugf, model)
    assert result.error_pct == pytest.approx(100)
    assert result.level == pytest.approx(levels[10])


@pytest.mark.parametrize("order", [(1.10, 0.80), (0.80, 1.10)])
def test_agreement_picks_the_worst_in_either_order(order):
    levels = np.array([0.5, 1.0])
    result = fit.agreement(levels, [1e6, 1e6], [order[0] * 1e6, order[1] * 1e6])
    assert result.error_pct == pytest.approx(20)
    assert result.level == levels[order.index(0.80)]


def test_card_lists_every_table_point():
    params = fit.Parameters(
        level_lo=0.1, level_step=0.1, gm=tuple([16e-6] * fit.TABLE_POINTS), cc=2.5e-12,
        fp2=4e6, isat_rise=4e-6, isat_fall=4e-6, offset0=1e-3, shift_clear=0.5e-3,
        shift_set=-0.5e-3, r_source=50, r_sink=40, idd=40e-6, tau_wake=1e-6,
        i_off_low=-1e-12, i_off_high=1e-12)
    card = params.card("armodel")
    assert card.startswith(".model armodel angle_rail")
    assert f"gm_{fit.TABLE_POINTS - 1:02d}=" in card

    # every card parameter is one the model declares
    source = (Path(__file__).parent.parent / "model/angle_rail.va").read_text()
    for line in card.splitlines()[1:]:
        name = line.split()[1].split("=")[0]
        assert f"parameter real {name} " in source


def test_wake_time_constant_of_a_known_exponential():
    time = np.linspace(0, 20e-6, 2001)
    edge, tau = 2e-6, 1.5e-6
    current = np.where(time < edge, 1e-12, 2e-6 * (1 - np.exp(-(time - edge) / tau)))
    assert fit.wake_time_constant(time, current, edge) == pytest.approx(tau, rel=0.01)


def test_wake_time_constant_refuses_bad_records():
    time = np.linspace(0, 20e-6, 2001)
    edge = 2e-6
    # still rising at the end of the record
    slow = 2e-6 * (1 - np.exp(-(time - edge).clip(0) / 20e-6))
    with pytest.raises(MeasurementError, match="settled"):
        fit.wake_time_constant(time, slow, edge)
    # lit before the edge
    with pytest.raises(MeasurementError, match="dark"):
        fit.wake_time_constant(time, np.full_like(time, 2e-6), edge)
    with pytest.raises(MeasurementError, match="points after"):
        fit.wake_time_constant(time, slow, 30e-6)


def test_card_matches_the_model_source():
    source = (Path(__file__).parent.parent / "model/angle_rail.va").read_text()
    for k in range(fit.TABLE_POINTS):
        assert f"gm_{k:02d} * `HAT({k})" in source
    assert f"gm_{fit.TABLE_POINTS:02d}" not in source


def test_rows_reject_garbled_and_missing_lines():
    good = 'gm 0 0.1 1.5e-05 -2e-7\n"gm 1 0.2 1.6e-05 -2e-7"\n'
    assert rows(good, "gm", 4).shape == (2, 4)
    with pytest.raises(MeasurementError, match="unreadable"):
        rows("gm 0 0.1 nan-ish 1\n", "gm", 4)
    with pytest.raises(MeasurementError, match="expected 4"):
        rows("gm 0 0.1 1e-5\n", "gm", 4)
    with pytest.raises(MeasurementError, match="no gm lines"):
        rows((CASES / "loop_log_garbled.log").read_text(), "gm", 4)


def test_block_text_fails_without_the_block(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt angle_rail vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(MeasurementError, match="ar_output"):
        block_text("ar_output")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        block_text("ar_output")
