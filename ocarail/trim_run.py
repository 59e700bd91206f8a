"""Run the production trim on one mismatch sample at tt, 25 C and 3.3 V."""

import argparse
import subprocess
import sys
from pathlib import Path

from ocarail import kit
from ocarail.tester import ROOT, SimulationTester
from ocarail.trim import trim

SCHEMATIC = ROOT / "circuits/ocarail_core.spice"
LAYOUT = ROOT / "build/layout/ocarail_core.gds"
EXTRACTED = ROOT / "build/extracted/ocarail_core.spice"
TRIM_DAC = ROOT / "circuits/ocarail_trim.spice"


class ExtractionError(RuntimeError):
    pass


def extract(folder):
    # signoff's default log folder is the core configuration's sign-off run, which the datasheet
    # reads and which an extraction empties first, so the logs go to the trim's own folder
    command = ["signoff", "extract", "signoff/ocarail_core.toml", "--out", str(folder)]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ExtractionError(f"{' '.join(command)} did not start ({error})") from None
    if run.returncode != 0:
        tail = " / ".join((run.stdout + run.stderr).strip().splitlines()[-3:])
        raise ExtractionError(f"{' '.join(command)} exited with {run.returncode}: {tail}")


def core_netlist(extract, layout, extracted, schematic):
    """The extracted core once its layout is built, as the sign-off simulates it, and the schematic before."""
    if not Path(layout).is_file():
        return Path(schematic), "schematic"

    # an extraction that fails must not leave the previous netlist to be simulated
    Path(extracted).unlink(missing_ok=True)
    extract()
    if not Path(extracted).is_file():
        raise ExtractionError(f"the extraction wrote no {extracted}")
    return Path(extracted), "extracted"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/trim")
    arguments = parser.parse_args(argv)

    try:
        core, kind = core_netlist(lambda: extract(arguments.folder.resolve() / "extract"), LAYOUT, EXTRACTED, SCHEMATIC)
    except ExtractionError as error:
        print(f"trim not run: {error}")
        return 1
    print(f"core netlist: {core} ({kind})")
    print(f"trim DAC netlist: {TRIM_DAC} (schematic)")

    folder = arguments.folder / f"seed{arguments.seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(process="tt", temp=25, seed=arguments.seed))

    with SimulationTester(folder, header, [core, TRIM_DAC], vdd=3.3, dvdd=1.8, temperature=25) as tester:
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
