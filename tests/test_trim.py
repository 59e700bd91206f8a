import math

import pytest

from ocarail.trim import GarbledReading, MissingReading, TOP_CODE, trim

LSB = 0.6


class FakeDac:
    """Offset of an ideal 6-bit DAC around a true offset, plus errors at chosen codes."""

    def __init__(self, true_offset_mv, lsb_mv=LSB, polarity=1, errors=None, readings=None):
        self.true_offset_mv = true_offset_mv
        self.lsb_mv = lsb_mv
        self.polarity = polarity
        self.errors = errors or (lambda code: 0.0)
        self.readings = readings or {}
        self.applied = []

    def offset(self, code):
        return self.true_offset_mv + self.polarity * (code - 31.5) * self.lsb_mv + self.errors(code)

    def apply(self, code):
        assert 0 <= code <= TOP_CODE
        self.applied.append(code)

    def read_offset_mv(self):
        code = self.applied[-1]
        if code in self.readings:
            reading = self.readings[code]
            if isinstance(reading, Exception):
                raise reading
            return reading
        return self.offset(code)


def true_offset_for(code, fraction):
    """The true offset that leaves code at fraction of an LSB above zero."""
    return -(code - 31.5) * LSB + fraction * LSB


# known codes

@pytest.mark.parametrize("code", [0, 1, 17, 31, 32, 46, 62, 63])
def test_known_offset_gives_known_code(code):
    dac = FakeDac(true_offset_for(code, 0.1))
    record = trim(dac)

    assert record.passed, record.reason
    assert record.code == code
    assert record.residual_mv == pytest.approx(0.1 * LSB)
    assert record.step_mv == pytest.approx(LSB)
    assert record.untrimmed_mv == pytest.approx(dac.offset(32))
    assert record.readings[0] == (32, pytest.approx(dac.offset(32)))
    assert dac.applied[-1] == code
    assert len(record.readings) <= 8


def test_search_reads_each_code_once():
    dac = FakeDac(true_offset_for(20, 0.3))
    record = trim(dac)
    codes = [code for code, _ in record.readings]
    assert codes == [32, 16, 24, 20, 18, 19]
    assert len(codes) == len(set(codes))


# nearer of two codes

@pytest.mark.parametrize("fraction, kept, residual", [(0.2, 40, 0.2), (0.8, 39, -0.2), (0.35, 40, 0.35), (0.65, 39, -0.35)])
def test_offset_between_codes_keeps_nearer(fraction, kept, residual):
    dac = FakeDac(true_offset_for(40, fraction))
    record = trim(dac)
    assert record.passed, record.reason
    assert record.code == kept
    assert record.residual_mv == pytest.approx(residual * LSB)


def test_code_above_search_result_is_kept_when_nearer():
    # with +0.30 mV untrimmed and 0.58 mV steps the search ends on 30 at -0.57 mV, although 31 gives +0.01 mV
    record = trim(FakeDac(0.30, lsb_mv=0.58))
    assert record.code == 31
    assert record.residual_mv == pytest.approx(0.01)
    assert record.step_mv == pytest.approx(0.58)


# dnl at the msb carry

@pytest.mark.parametrize("dnl", [0.9, -0.9])
@pytest.mark.parametrize("fraction", [0.05, 0.5, 0.95])
def test_dnl_at_msb_carry_passes(dnl, fraction):
    def carry(code):
        return dnl * LSB if code >= 32 else 0.0

    step = (1 + dnl) * LSB
    offset_31 = -fraction * step
    dac = FakeDac(offset_31 + 0.5 * LSB, errors=carry)
    assert dac.offset(31) == pytest.approx(offset_31)

    record = trim(dac)
    assert record.passed, record.reason
    assert record.code in (31, 32)
    assert record.step_mv == pytest.approx(step)
    assert abs(record.residual_mv) == pytest.approx(min(fraction, 1 - fraction) * step)


# end of the range

@pytest.mark.parametrize("true_offset, code, passed", [(19.4, 0, True), (19.9, 0, False), (-19.1, 63, True), (-19.9, 63, False)])
def test_end_of_range(true_offset, code, passed):
    record = trim(FakeDac(true_offset))
    assert record.code == code
    assert record.passed is passed
    assert record.residual_mv == pytest.approx(FakeDac(true_offset).offset(code))
    if not passed:
        assert "end of the range" in record.reason


@pytest.mark.parametrize("true_offset", [-8.0, -0.1, 0.1, 3.0])
def test_flipped_polarity_fails(true_offset):
    dac = FakeDac(true_offset, polarity=-1)
    record = trim(dac)
    assert not record.passed
    assert not record.reading_failed
    assert record.code in (0, 1, 62, 63)
    assert record.step_mv == pytest.approx(-LSB)
    assert abs(record.residual_mv) > 18
    assert "polarity" in record.reason


# failed readings

@pytest.mark.parametrize("failure", [MissingReading("no contact"), GarbledReading("1.2.3"), None, math.nan, math.inf, "0.4", True])
@pytest.mark.parametrize("code", [32, 24, 19])
def test_failed_reading_fails_trim(failure, code):
    dac = FakeDac(true_offset_for(20, 0.3), readings={code: failure})
    record = trim(dac)
    assert record.reading_failed
    assert not record.passed
    assert record.code is None
    assert f"at code {code}" in record.reason
    assert code not in [read for read, _ in record.readings]


def test_zero_reading_is_a_reading():
    dac = FakeDac(true_offset_for(32, 0.0), readings={32: 0.0})
    record = trim(dac)
    assert record.passed
    assert record.code == 32
    assert record.residual_mv == 0.0
    assert [code for code, _ in record.readings] == [32, 16, 24, 28, 30, 31]
