"""Production gain trim.

The tester applies a DC differential step at a trim code and reads the output at both levels. The trim
binary-searches the code whose gain lies nearest the target, probes the neighbouring code as well (a plain
search can end a whole step short), records the result, and reports the output offset read at code 8.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from flarix import measure

CODES = range(16)
MID_CODE = 8


class TrimError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class StepReading:
    """Differential input and output at the high and low level of one DC step, in volts."""

    code: int
    input_high: float
    input_low: float
    output_high: float
    output_low: float

    @property
    def gain(self):
        return (self.output_high - self.output_low) / (self.input_high - self.input_low)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)

    @property
    def offset(self):
        """Output offset, the output that a zero differential input would give."""
        return (self.output_high + self.output_low) / 2 - self.gain * (self.input_high + self.input_low) / 2


def checked(reading):
    values = (reading.input_high, reading.input_low, reading.output_high, reading.output_low)
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise TrimError(f"code {reading.code}: the reading {values} is not four finite numbers")
    if abs(reading.input_high - reading.input_low) < 1e-4:
        raise TrimError(f"code {reading.code}: the input step is {reading.input_high - reading.input_low:g} V, so no gain can be read")
    if reading.gain <= 0:
        raise TrimError(f"code {reading.code}: the gain reads {reading.gain:g}, not positive")
    return reading


@dataclasses.dataclass
class Trim:
    code: int
    gain_db: float
    offset_at_mid: float
    readings: list

    @property
    def at_end(self):
        return self.code in (CODES[0], CODES[-1])

    def record(self):
        return {
            "code": self.code,
            "gain_db": self.gain_db,
            "offset_mv_at_code_8": self.offset_at_mid * 1e3,
            "search_ended_on_an_end_code": self.at_end,
            "probes": [dataclasses.asdict(reading) | {"gain_db": reading.gain_db} for reading in self.readings],
        }


def search(tester, target_db):
    """The code whose gain lies nearest target_db, found by binary search on a gain that rises with the code."""
    readings = {}

    def gain_db(code):
        if code not in readings:
            reading = checked(tester.step(code))
            if reading.code != code:
                raise TrimError(f"asked for code {code}, read code {reading.code}")
            readings[code] = reading
        return readings[code].gain_db

    low, high = CODES[0], CODES[-1]
    while low < high:
        middle = (low + high + 1) // 2
        if gain_db(middle) <= target_db:
            low = middle
        else:
            high = middle - 1

    candidates = [code for code in (low, low + 1) if code in CODES]
    best = min(candidates, key=lambda code: (abs(gain_db(code) - target_db), code))
    if MID_CODE not in readings:
        raise TrimError(f"the search never read code {MID_CODE}, so the offset before trim is unknown")
    return Trim(best, readings[best].gain_db, readings[MID_CODE].offset, list(readings.values()))


class NgspiceTester:
    """Runs one ngspice deck for each DC step, through the sign-off header and netlist of the corner."""

    def __init__(self, root, header, netlist, folder, step_deck):
        self.root, self.header, self.netlist, self.folder = Path(root), Path(header), Path(netlist), Path(folder)
        self.step_deck = self.root / step_deck
        self.runs = 0

    def deck(self, name, code, body):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join([
            f"* Flarix trim, {name}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{self.root}/spice/flarix_top.spice"',
            f'.include "{self.root}/benches/drive.spice"',
            f".param code={code}",
            f'.include "{body}"',
            ".end",
            "",
        ]))
        return path

    def simulate(self, name, code, body):
        self.runs += 1
        deck = self.deck(name, code, body)
        log = self.folder / f"{name}.log"
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        failures = ngspice_errors(done.stdout + done.stderr)
        if done.returncode != 0 or failures:
            raise TrimError(f"ngspice failed on {deck.name} (exit {done.returncode}): {failures[:2]}; see {log}")
        return done.stdout

    def step(self, code):
        text = self.simulate(f"step_code{code}", code, self.step_deck)
        return parse_step(code, text)


NGSPICE_ERROR = re.compile(r"\s*(Error|ERROR|Fatal|FATAL)\b|.*(Timestep too small|simulation\(s\) aborted|interrupted due to error)"
                           r"|\s*\.?meas\w*\s.*failed!")


def ngspice_errors(text):
    """Lines of an ngspice log that void its results. Warnings, such as a gmin stepping that failed before
    another method converged, are not among them."""
    return [line.strip() for line in text.splitlines() if NGSPICE_ERROR.match(line)]


def parse_step(code, text):
    found = {}
    for name in ("vin_high", "vin_low", "vout_high", "vout_low"):
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise TrimError(f"code {code}: {len(values)} readings of {name} where one was expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise TrimError(f"code {code}: the reading {name} = {values[0]!r} is not a number") from None
    return StepReading(code, found["vin_high"], found["vin_low"], found["vout_high"], found["vout_low"])


def distortion(tester, code, tone_deck, frequency, start, stop):
    """HD3 in dBc of the differential output at code, from the tone deck's record."""
    tester.simulate(f"tone_code{code}", code, tester.root / tone_deck)
    table = measure.read_table(tester.folder / "tone.txt")
    time = measure.column(table, "time")
    output = measure.column(table, "v(outp)") - measure.column(table, "v(outn)")
    fundamental = abs(measure.tone(time, output, frequency, start, stop))
    third = abs(measure.tone(time, output, 3 * frequency, start, stop))
    return measure.db(third / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.trim")
    parser.add_argument("--target-db", type=float, default=20.0)
    parser.add_argument("--step-deck", default="benches/trim_step.inc")
    parser.add_argument("--tone-deck", default="benches/trim_tone.inc")
    parser.add_argument("--tone-hz", type=float, default=1e6)
    parser.add_argument("--window", default="1e-6:2e-6", help="start:stop of the coherent window, in seconds")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        if missing := [name for name in names if not os.environ.get(name)]:
            raise TrimError(f"{', '.join(missing)} not set: the trim runs under the sign-off command bench")
        root = Path(__file__).resolve().parent.parent
        tester = NgspiceTester(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], arguments.step_deck)
        trim = search(tester, arguments.target_db)
        start, stop = (float(part) for part in arguments.window.split(":"))
        hd3 = distortion(tester, trim.code, arguments.tone_deck, arguments.tone_hz, start, stop)
    except (TrimError, measure.MeasureError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    record = trim.record() | {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
                              "hd3_dbc": hd3, "ngspice_runs": tester.runs}
    (Path(os.environ["SIGNOFF_DIR"]) / "trim_record.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"offset_mv = {trim.offset_at_mid * 1e3:.4f}")
    print(f"code = {trim.code}")
    print(f"gain_db = {trim.gain_db:.4f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"runs = {tester.runs}")
    if trim.at_end:
        print(f"note: the search ended on code {trim.code}, an end of the trim range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
