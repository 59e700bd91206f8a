"""Simulated production tester, in which one interactive ngspice process holds one mismatch sample."""

import math
import re
import subprocess
from pathlib import Path

from ocarail import kit
from ocarail.trim import GarbledReading, MissingReading, TOP_CODE

ROOT = Path(__file__).resolve().parents[1]
MAX_LINES = 200_000
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERROR = re.compile(r"^\s*(error|fatal|undefined)\b|error:|aborted|timestep too small|not available|no such|"
                   r"unable to open|could not be", re.I)
FALLBACK = re.compile(r"transient op", re.I)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


class Ngspice:
    """An ngspice process in pipe mode.

    A pipe rather than the shared library keeps every sample in a process of its own, so a
    crash or a fatal error ends only that sample and shows as a missing reading.
    """

    def __init__(self, deck, folder):
        self.log = open(Path(folder) / f"{Path(deck).stem}.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            self.log.close()
            raise MissingReading(f"ngspice did not start ({error})") from None
        self.count = 0
        self.temperature = None
        try:
            self.command("set noaskquit", *kit.SPICEINIT.splitlines(), "set numdgt=15")
            self.command(f"source {Path(deck).resolve()}")
        except MissingReading:
            self.close()
            raise

    def command(self, *lines):
        """Run the lines and return what ngspice printed. An error line raises MissingReading."""
        self.count += 1
        marker = f"ocarail-done-{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise MissingReading(f"ngspice has ended, so {lines[-1]!r} did not run") from None

        output = []
        for _ in range(MAX_LINES):
            line = self.process.stdout.readline()
            if not line:
                raise MissingReading(f"ngspice ended during {lines[-1]!r}: {' / '.join(output[-3:])}")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line == marker:
                break
            output.append(line)
        else:
            raise MissingReading(f"ngspice printed more than {MAX_LINES} lines for {lines[-1]!r}")
        self.log.flush()

        for line in output:
            if FALLBACK.search(line):
                raise MissingReading(f"the operating point did not converge and fell back to a transient ({line.strip()})")
        errors = [line.strip() for line in output if ERROR.search(line) and not line.startswith("ngspice ")]
        if errors:
            raise MissingReading(f"ngspice: {errors[0]}")
        return output

    def set_temperature(self, temperature):
        """Change the temperature of every device. The parameters, and so the mismatch draw, stay as parsed."""
        self.command(f"option temp={float(temperature)!r}")
        self.temperature = float(temperature)

    def operating_point(self):
        """Solve the operating point. The last plot is dropped first, so no stale value can be read."""
        output = self.command("destroy all", "op")
        analyses = [float(value) for value in ANALYSIS_TEMP.findall("\n".join(output))]
        if len(analyses) != 1:
            raise MissingReading(f"ngspice reported {len(analyses)} analyses for one operating point")
        if self.temperature is not None and abs(analyses[0] - self.temperature) > 1e-5:
            raise MissingReading(f"the operating point ran at {analyses[0]:g} C, not {self.temperature:g} C")

    def value(self, expression):
        output = self.command(f"print {expression}")
        prefix = f"{expression} = "
        found = [line[len(prefix):] for line in output if line.startswith(prefix)]
        if not found:
            raise MissingReading(f"ngspice printed no value of {expression}")
        if len(found) > 1 or not NUMBER.fullmatch(found[0].strip()):
            raise GarbledReading(f"{expression} read as {found!r}")
        number = float(found[0])
        if not math.isfinite(number):
            raise GarbledReading(f"{expression} read as {found[0]!r}")
        return number

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def bench_deck(header, cells, vdd, dvdd, fixture=ROOT / "benches/fixture.spice", top=ROOT / "circuits/ocarail.spice"):
    """Unity gain with inp at mid-supply, every code pin low."""
    includes = [header, *cells, top, fixture]
    lines = ["* ocarail offset trim, one mismatch sample"]
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    lines += [
        f"vavdd avdd 0 {vdd:g}",
        f"vdvdd dvdd 0 {dvdd:g}",
        f"vmid mid 0 {vdd / 2:g}",
        "rin mid inp 50",
        "venable enable dvdd 0",
        "xdut avdd 0 dvdd inp out out ibias code5 code4 code3 code2 code1 code0 enable ocarail",
        "xreference avdd ibias reference",
        "xload out mid load",
    ]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(5, -1, -1)]
    # the operating point never converges by Newton alone, so it goes straight to gmin stepping
    lines += [".option noopiter", ".end"]
    return "\n".join(lines) + "\n"


class SimulationTester:
    """The trim procedure's tester on a simulated ocarail.

    Temperature and supply can change between readings, and the process keeps its mismatch draw.
    """

    def __init__(self, folder, header, cells, vdd=3.3, dvdd=1.8, temperature=25.0, **deck_options):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.dvdd = float(dvdd)
        deck = folder / "trim.spice"
        deck.write_text(bench_deck(header, cells, vdd, dvdd, **deck_options))
        self.ngspice = Ngspice(deck, folder)
        try:
            self.set_supply(vdd)
            self.set_temperature(temperature)
        except MissingReading:
            self.ngspice.close()
            raise

    def set_temperature(self, temperature):
        self.ngspice.set_temperature(temperature)

    def set_supply(self, vdd):
        self.vdd = float(vdd)
        self.ngspice.command(f"alter vavdd dc={self.vdd!r}", f"alter vmid dc={self.vdd / 2!r}")

    def apply(self, code):
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"code {code} is outside 0 to {TOP_CODE}")
        levels = [self.dvdd * (code >> bit & 1) for bit in range(6)]
        self.ngspice.command(*(f"alter vcode{bit} dc={level!r}" for bit, level in enumerate(levels)))

    def read_offset_mv(self):
        self.ngspice.operating_point()
        return (self.ngspice.value("v(out)") - self.ngspice.value("v(inp)")) * 1e3

    def close(self):
        self.ngspice.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
