import numpy as np
import pytest

from anglerail.errors import MeasurementError
from anglerail.trim import dac_transfer, decode, encode, search

STEP = 0.25e-3

# position error of each magnitude in LSB, magnitude 0 exact
INL = [0.0, 0.04, -0.03, 0.05, 0.02, -0.04, 0.03, -0.05, 0.01, 0.04, -0.02, 0.05, -0.05,
       0.03, 0.0, -0.03, 0.05, -0.04, 0.02, 0.04, -0.01, -0.05, 0.03, 0.01, -0.02, 0.05,
       -0.04, 0.02, 0.0, -0.03, 0.04, -0.05]


def dac(offset, polarity=1, inl=None):
    """Linear trim DAC; sign 1 moves the error by -polarity*m*STEP."""
    calls = []

    def measure(code):
        sign, magnitude = code >> 5, code & 31
        position = magnitude + (inl[magnitude] if inl else 0.0)
        calls.append(code)
        return offset - polarity * (1 if sign else -1) * position * STEP

    measure.calls = calls
    return measure


def signed_position(result, polarity):
    return polarity * (1 if result.sign else -1) * result.magnitude


OFFSETS_LSB = [0.0, 0.3, -0.3, 0.7, -0.7, 1.0, -1.0, 2.6, -7.4, 12.5, 17.2, -23.8,
               30.6, -30.6, 31.0, -31.0, 31.4, -31.4]


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_lsb", OFFSETS_LSB)
def test_ideal_dac(offset_lsb, polarity):
    measure = dac(offset_lsb * STEP, polarity)
    result = search(measure, polarity=polarity)

    assert result.in_range
    assert abs(signed_position(result, polarity) - round(offset_lsb)) <= 1
    assert abs(result.trimmed) <= STEP / 2 * (1 + 1e-9)
    assert result.untrimmed == offset_lsb * STEP
    assert result.trimmed == measure(result.code)
    assert result.code == encode(result.sign, result.magnitude)
    assert result.readings <= 10


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_lsb", OFFSETS_LSB)
def test_dac_with_inl(offset_lsb, polarity):
    measure = dac(offset_lsb * STEP, polarity, INL)
    result = search(measure, polarity=polarity)
    every_code = [abs(measure(code)) for code in range(64)]

    # With INL the best code can sit just over half a nominal step away, so we
    # check against the exhaustive best and the widest local step instead.
    assert result.in_range
    assert abs(signed_position(result, polarity) - round(offset_lsb)) <= 1
    assert abs(result.trimmed) == pytest.approx(min(every_code), abs=1e-15)
    widest = max(np.diff(np.arange(32) + INL)) * STEP
    assert abs(result.trimmed) <= widest / 2
    assert result.readings <= 10


def test_zero_offset_stays_at_code_zero():
    result = search(dac(0.0))
    assert (result.code, result.sign, result.magnitude) == (0, 0, 0)
    assert result.trimmed == 0.0


@pytest.mark.parametrize("polarity", [1, -1])
def test_positive_error_sign(polarity):
    # with polarity +1 a positive error needs the sign bit set
    result = search(dac(5 * STEP, polarity), polarity=polarity)
    assert result.sign == (1 if polarity == 1 else 0)
    assert result.magnitude == 5


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_lsb", [31.6, -31.6, 40.0, -45.0])
def test_beyond_full_scale(offset_lsb, polarity):
    result = search(dac(offset_lsb * STEP, polarity), polarity=polarity)
    assert not result.in_range
    assert result.magnitude == 31
    assert signed_position(result, polarity) == 31 * np.sign(offset_lsb)
    assert result.trimmed == pytest.approx((offset_lsb - 31 * np.sign(offset_lsb)) * STEP)
    assert result.readings <= 10


def test_wrong_polarity_is_not_trimmed():
    result = search(dac(5 * STEP, polarity=-1), polarity=1)
    assert not result.in_range
    assert result.magnitude == 31


def test_no_code_read_twice():
    measure = dac(-13.3 * STEP, 1, INL)
    result = search(measure)
    assert len(measure.calls) == len(set(measure.calls)) == result.readings
    assert [code for code, _ in result.history] == measure.calls
    assert measure.calls[0] == 0


def test_bad_reading():
    with pytest.raises(MeasurementError, match="code 48"):
        search(lambda code: np.nan if code == 48 else 1e-3)
    with pytest.raises(MeasurementError, match="code 0 is not a number"):
        search(lambda code: "open")
    with pytest.raises(MeasurementError, match="polarity"):
        search(dac(1e-3), polarity=0)


def test_encode_decode():
    assert encode(1, 5) == 37
    assert encode(0, 31) == 31
    assert decode(37) == (1, 5)
    assert decode(32) == (1, 0)
    assert all(encode(*decode(code)) == code for code in range(64))
    for call in (lambda: encode(2, 0), lambda: encode(0, 32), lambda: decode(64),
                 lambda: decode(-1)):
        with pytest.raises(MeasurementError):
            call()


@pytest.mark.parametrize("polarity", [1, -1])
def test_dac_transfer(polarity):
    offset = 3 * STEP
    for sign in (0, 1):
        measure = dac(offset, polarity, INL)
        step, span, errors = dac_transfer(measure, sign)
        assert sorted(measure.calls) == [0] + [encode(sign, m) for m in range(1, 32)]
        direction = -polarity if sign else polarity
        assert step == pytest.approx(direction * STEP * (31 + INL[31]) / 31)
        assert span == pytest.approx(STEP * (31 + INL[31]))
        assert errors.shape == (32,)
        assert errors[0] == pytest.approx(offset)
        assert errors[10] == pytest.approx(offset + direction * (10 + INL[10]) * STEP)
