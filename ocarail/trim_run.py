"""Run the production trim on one mismatch sample at tt, 25 C and 3.3 V."""

import argparse
import sys
from pathlib import Path

from ocarail import kit
from ocarail.tester import ROOT, SimulationTester
from ocarail.trim import trim

CELLS = [ROOT / "circuits/ocarail_core.spice", ROOT / "circuits/ocarail_trim.spice"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/trim")
    arguments = parser.parse_args(argv)

    folder = arguments.folder / f"seed{arguments.seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(process="tt", temp=25, seed=arguments.seed))

    with SimulationTester(folder, header, CELLS, vdd=3.3, dvdd=1.8, temperature=25) as tester:
        record = trim(tester)

    print(f"seed {arguments.seed} at tt, 25 C, 3.3 V")
    for code, offset in record.readings:
        print(f"  code {code:2d}  offset {offset:+8.3f} mV")
    if record.reading_failed:
        print(f"trim failed: {record.reason}")
        return 1
    print(f"trim_code = {record.code}")
    print(f"residual_mv = {record.residual_mv:+.3f}")
    print(f"offset_untrimmed_mv = {record.untrimmed_mv:+.3f}")
    print(f"step_mv = {record.step_mv:+.3f}")
    print(f"trim {'passed' if record.passed else 'failed'}: {record.reason}")
    return 0 if record.passed else 1


if __name__ == "__main__":
    sys.exit(main())
