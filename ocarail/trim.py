"""Production offset trim of ocarail by a successive-approximation search on its 6-bit code."""

import math
import numbers
from dataclasses import dataclass, field
from typing import Protocol

BITS = (32, 16, 8, 4, 2, 1)
MID_CODE = 32
TOP_CODE = 63


class ReadingError(Exception):
    """An offset reading that the tester could not give."""


class MissingReading(ReadingError):
    pass


class GarbledReading(ReadingError):
    pass


class Tester(Protocol):
    def apply(self, code: int) -> None: ...

    def read_offset_mv(self) -> float: ...


@dataclass
class TrimRecord:
    code: int | None = None
    untrimmed_mv: float | None = None
    residual_mv: float | None = None
    step_mv: float | None = None
    passed: bool = False
    reason: str = ""
    readings: list[tuple[int, float]] = field(default_factory=list)
    reading_failed: bool = False


def checked_offset(value, code):
    if value is None:
        raise MissingReading(f"no reading at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise GarbledReading(f"the reading at code {code} is {value!r}, not a number")
    if not math.isfinite(value):
        raise GarbledReading(f"the reading at code {code} is {value!r}")
    return float(value)


def trim(tester: Tester) -> TrimRecord:
    """Search the code at the tester's present conditions and leave the kept code applied."""
    record = TrimRecord()
    offsets = {}

    def offset_at(code):
        if code not in offsets:
            tester.apply(code)
            try:
                reading = tester.read_offset_mv()
            except ReadingError as error:
                raise ReadingError(f"the reading at code {code} failed ({error})") from error
            offsets[code] = checked_offset(reading, code)
            record.readings.append((code, offsets[code]))
        return offsets[code]

    try:
        record.untrimmed_mv = offset_at(MID_CODE)

        # successive approximation from the msb
        result = 0
        for bit in BITS:
            if offset_at(result | bit) < 0:
                result |= bit

        # nearer of the result and the code above
        if result < TOP_CODE:
            below, above = result, result + 1
            kept = min((below, above), key=lambda code: abs(offset_at(code)))
        else:
            below, above = TOP_CODE - 1, TOP_CODE
            kept = TOP_CODE
        step = offset_at(above) - offset_at(below)

        tester.apply(kept)
    except ReadingError as error:
        record.reason = str(error)
        record.reading_failed = True
        return record

    record.code = kept
    record.residual_mv = offsets[kept]
    record.step_mv = step
    record.passed = abs(record.residual_mv) <= abs(step)
    if record.passed:
        record.reason = f"residual {record.residual_mv:+.3f} mV at code {kept} is within the local step of {step:+.3f} mV"
    elif result in (0, TOP_CODE):
        record.reason = (f"the search ended at code {result}, an end of the range, with a residual of "
                         f"{record.residual_mv:+.3f} mV against a local step of {step:+.3f} mV, so the offset is out of "
                         f"reach or the DAC polarity is flipped")
    else:
        record.reason = f"residual {record.residual_mv:+.3f} mV at code {kept} exceeds the local step of {step:+.3f} mV"
    return record
