import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from anglerail.errors import MeasurementError
from anglerail.loopgain import loop_gain, unity_gain
from anglerail.settling import settling_time
from anglerail.spiceio import read_complex_sweep, read_figures, read_point, read_wrdata

CASES = Path(__file__).parent / "cases"


def two_pole_answer():
    """UGF and PM of 1e4/((1+s/p1)(1+s/p2)), p1 = 100 Hz, p2 = 3 MHz."""
    def magnitude(f):
        return 1e4 / np.sqrt((1 + (f / 100) ** 2) * (1 + (f / 3e6) ** 2))
    ugf = brentq(lambda f: magnitude(f) - 1, 1e3, 1e8, xtol=1e-6)
    return ugf, 180 - np.degrees(np.arctan(ugf / 100) + np.arctan(ugf / 3e6))


def test_cases_match_their_script(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    script.main(tmp_path)
    for made in tmp_path.iterdir():
        assert made.read_bytes() == (CASES / made.name).read_bytes(), made.name


def test_injection_voltages_with_names():
    data = read_wrdata(CASES / "loop_two_pole.dat", ncols=5)
    assert data.shape == (91, 5)
    T = loop_gain(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    ugf, pm = unity_gain(data[:, 0], T)
    ugf_exact, pm_exact = two_pole_answer()
    assert ugf == pytest.approx(ugf_exact, rel=0.005)
    assert pm == pytest.approx(pm_exact, abs=0.3)


def test_complex_sweep():
    freq, T = read_complex_sweep(CASES / "loop_gain_two_pole.dat")
    assert freq[0] == 1.0 and freq[-1] == pytest.approx(1e9)
    assert T[0] == pytest.approx(1e4 / ((1 + 1j / 100) * (1 + 1j / 3e6)), rel=1e-7)
    ugf_exact, pm_exact = two_pole_answer()
    ugf, pm = unity_gain(freq, T)
    assert ugf == pytest.approx(ugf_exact, rel=0.005)
    assert pm == pytest.approx(pm_exact, abs=0.3)


def test_step_without_singlescale():
    data = read_wrdata(CASES / "step_exp.dat", ncols=4)
    np.testing.assert_array_equal(data[:, 0], data[:, 2])
    result = settling_time(data[:, 0], data[:, 1], 1e-6, 1e-3, 1.5)
    assert result.settled
    assert result.time == pytest.approx(1e-6 * np.log(1000), rel=1e-3)


@pytest.mark.parametrize("name, match", [
    ("garbled_truncated.dat", "line 7 has 2 columns, expected 3"),
    ("garbled_word.dat", "line 5: 'volts' is not a number"),
    ("garbled_nan.dat", "line 4: tt is nan"),
    ("empty.dat", "empty file"),
    ("one_row.dat", "1 data rows"),
    ("no_such_file.dat", "no such file"),
])
def test_bad_files(name, match):
    with pytest.raises(MeasurementError, match=match) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)


def test_wrong_column_count():
    with pytest.raises(MeasurementError, match="loop_two_pole.dat: 5 columns, expected 3"):
        read_complex_sweep(CASES / "loop_two_pole.dat")


def test_sweep_frequency_must_increase():
    with pytest.raises(MeasurementError, match="sweep_repeated_freq.dat: frequency is not strictly"):
        read_complex_sweep(CASES / "sweep_repeated_freq.dat")


def test_sweep_frequency_must_be_positive(tmp_path):
    path = tmp_path / "dc_point.dat"
    path.write_text(" 0.0 1.0 0.0\n 1.0 1.0 0.0\n")
    with pytest.raises(MeasurementError, match="dc_point.dat: frequency 0 Hz"):
        read_complex_sweep(path)


def test_header_only(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text(" time            v(out)\n")
    with pytest.raises(MeasurementError, match="0 data rows"):
        read_wrdata(path)


OUTPUT = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 59
v(out)[2] = 1.650000e+00
tmax                =  3.301200e+00 at=  3.000000e-06
idd_ua = 41.25
settle_us = 6.1e-6
mode = information
 meas tran tmid when v(out)=0.5 rise=1 failed!
"""


def test_figures():
    assert read_figures(OUTPUT) == {
        "v(out)[2]": 1.65,
        "tmax": 3.3012,
        "idd_ua": 41.25,
        "settle_us": 6.1e-6,
    }


def test_figures_not_finite_or_conflicting():
    with pytest.raises(MeasurementError, match="pm_deg is -nan"):
        read_figures("ugf = 1e6\npm_deg = -nan\n")
    with pytest.raises(MeasurementError, match="pm_deg appears twice"):
        read_figures("pm_deg = 61.2\npm_deg = 48.0\n")
    assert read_figures("pm_deg = 61.2\npm_deg = 61.2\n") == {"pm_deg": 61.2}


POINT = """\
vdd = 3.3000000000e+00
out = 1.4980474777e-01
xdut.xsumming_fa = 2.4762450224e+00
n.xdut.x0.nsg13_hv_nmos#bi = -9.194463610e-12
vdd#branch = -4.4055903870e-05
"""


def test_point_known_values(tmp_path):
    path = tmp_path / "level_1.op"
    path.write_text(POINT)
    point = read_point(path, ["out", "VDD#branch"])
    assert len(point) == 5
    assert point["out"] == 0.14980474777
    assert point["xdut.xsumming_fa"] == 2.4762450224
    assert point["vdd#branch"] == -4.405590387e-05


@pytest.mark.parametrize("text, match", [
    (POINT.replace("out = 1.4980474777e-01", "out = 1.49804747"
                   "                                  0.1498"), "line 2 is not"),
    (POINT.replace("1.4980474777e-01", "-nan"), "out is -nan"),
    (POINT.replace("1.4980474777e-01", "1.49e-01x"), "not a number"),
    (POINT + "out = 0.2\n", "out appears twice"),
    (POINT.splitlines(keepends=True)[0], "no out"),
    ("", "empty file"),
])
def test_point_rejects_garbled_and_short_records(tmp_path, text, match):
    path = tmp_path / "level_1.op"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=match):
        read_point(path, ["out", "vdd#branch"])


def test_point_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_point(tmp_path / "level_9.op")
