#!/usr/bin/env python3
"""Command bench of the production trim on one mismatch sample."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ocarail.tester import SimulationTester
from ocarail.trim import ReadingError, trim

TRIM_TEMP = 25.0
TRIM_VDD = 3.3
SUPPLIES = (3.0, 3.3, 3.6)


def main():
    try:
        folder, header, netlist = (Path(os.environ[f"SIGNOFF_{name}"]) for name in ("DIR", "HEADER", "NETLIST"))
        temperature, dvdd = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("TEMP", "DVDD"))
    except (KeyError, ValueError) as error:
        sys.exit(f"trim bench: SIGNOFF_* variable missing or unreadable ({error})")

    # The header is parsed at the row's temperature. The search is moved to 25 C inside the same
    # process, so the code is found and then read at the row's temperature on one mismatch draw.
    try:
        tester = SimulationTester(folder, header, [netlist], vdd=TRIM_VDD, dvdd=dvdd, temperature=TRIM_TEMP)
    except ReadingError as error:
        sys.exit(f"trim bench: the deck did not load, {error}")

    with tester:
        record = trim(tester)
        if record.reading_failed:
            sys.exit(f"trim bench: the search stopped, {record.reason}")

        trimmed = {}
        try:
            tester.set_temperature(temperature)
            for vdd in SUPPLIES:
                tester.set_supply(vdd)
                trimmed[vdd] = tester.read_offset_mv()
        except ReadingError as error:
            sys.exit(f"trim bench: code {record.code} at {temperature:g} C and {tester.vdd:g} V gave no reading, {error}")

    print(f"trim {'passed' if record.passed else 'failed'}: {record.reason}")
    print(f"offset_untrimmed_mv = {abs(record.untrimmed_mv):.4f}")
    print(f"residual_mv = {abs(record.residual_mv):.4f}")
    print(f"offset_trimmed_mv = {max(abs(offset) for offset in trimmed.values()):.4f}")
    print(f"supply_shift_mv = {max(abs(offset - trimmed[TRIM_VDD]) for offset in trimmed.values()):.4f}")
    print(f"trim_code = {record.code}")


if __name__ == "__main__":
    main()
