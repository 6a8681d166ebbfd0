"""Production gain trim.

The tester keeps the part powered and applies a DC differential step at a trim code, reading the output at both
levels. The trim binary-searches the code whose gain lies nearest the target, probes the neighbouring code as well
(a plain search can end a whole step short), records the result, and reports the output offset read at code 8.
"""

import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

from flarix import measure
from flarix.session import Session, SessionError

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


@dataclasses.dataclass(frozen=True)
class Timing:
    """Times of the powered search, in seconds.

    Each reading averages the last `read` of its segment, a whole number of the ADC's 100 ns periods. A level
    change moves the output by the whole step and needs longer than a code change, which moves it by one gain
    step only.
    """

    first: float = 1.2e-6
    level: float = 1.0e-6
    code: float = 0.7e-6
    read: float = 0.2e-6
    tone_settle: float = 1.0e-6
    tone_window: float = 1.0e-6
    print_step: float = 0.1e-9
    end: float = 40e-6


class PoweredTester:
    """The whole macro in one ngspice session, powered from the start and never reset between probes.

    The input alternates between its two levels, so each probe after the first changes the code at the level
    it finds and then flips the level.
    """

    def __init__(self, session, vdd, step_volts=0.01, common=0.8, timing=Timing()):
        self.session, self.vdd, self.step_volts, self.common, self.timing = session, vdd, step_volts, common, timing
        self.code, self.level, self.now, self.segments = None, 1, 0.0, 0

    def apply_code(self, code):
        for bit in range(4):
            self.session.command(f"alter vt{bit} dc={self.vdd * ((code >> bit) & 1):.6g}")
        self.code = code

    def apply_level(self, level):
        half = level * self.step_volts / 2
        self.session.command(f"alter vstepp dc={self.common + half:.6g}")
        self.session.command(f"alter vstepn dc={self.common - half:.6g}")
        self.level = level

    def run(self, duration):
        """Go on simulating for duration."""
        target = self.now + duration
        if target > self.timing.end:
            raise TrimError(f"the search would run past {self.timing.end:g} s, the length of its transient")
        self.session.command(f"stop when time = {target:.9g}")
        if self.segments == 0:
            self.session.command(f"tran {self.timing.print_step:g} {self.timing.end:g}")
        else:
            self.session.command("resume")
        self.session.command("delete all")
        self.segments += 1
        reached = self.session.vector("time")[-1]
        if abs(reached - target) > self.timing.print_step:
            raise TrimError(f"the run stopped at {reached:g} s, not at {target:g} s")
        self.now = target

    def read(self, positive, negative, start=None):
        """Mean of a differential pair of node voltages over the last reading window."""
        time = self.session.vector("time")
        values = self.session.vector(positive) - self.session.vector(negative)
        return measure.mean(time, values, self.now - self.timing.read if start is None else start, self.now)

    def reading(self):
        return self.read("inp", "inn"), self.read("outp", "outn")

    def step(self, code):
        found = {}
        if self.segments == 0:
            self.apply_code(code)
            self.apply_level(1)
            self.session.command("save outp outn inp inn")
            self.run(self.timing.first)
        elif code != self.code:
            self.apply_code(code)
            self.run(self.timing.code)
        found[self.level] = self.reading()
        self.apply_level(-self.level)
        self.run(self.timing.level)
        found[self.level] = self.reading()
        (input_high, output_high), (input_low, output_low) = found[1], found[-1]
        return StepReading(code, input_high, input_low, output_high, output_low)

    def distortion(self, code, amplitude, frequency):
        """HD3 in dBc of the differential output for a tone of amplitude volts a side, one coherent window
        after the settling time."""
        if code != self.code:
            self.apply_code(code)
        self.apply_level(0)
        self.session.command(f"alter @vtonep[sin] = [ 0 {amplitude:g} {frequency:g} ]")
        self.session.command(f"alter @vtonen[sin] = [ 0 {-amplitude:g} {frequency:g} ]")
        self.run(self.timing.tone_settle + self.timing.tone_window)
        time = self.session.vector("time")
        output = self.session.vector("outp") - self.session.vector("outn")
        start = self.now - self.timing.tone_window
        fundamental = abs(measure.tone(time, output, frequency, start, self.now))
        third = abs(measure.tone(time, output, 3 * frequency, start, self.now))
        return measure.db(third / fundamental)


def deck(path, root, header, netlist, body):
    path.write_text("\n".join([
        "* Flarix production trim, one powered part",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/flarix_top.spice"',
        f'.include "{root}/benches/drive.spice"',
        f'.include "{body}"',
        ".end",
        "",
    ]))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.trim")
    parser.add_argument("--target-db", type=float, default=20.0)
    parser.add_argument("--body", default="benches/trim_session.inc")
    parser.add_argument("--tone-hz", type=float, default=1e6)
    parser.add_argument("--tone-volts", type=float, default=0.025, help="peak a side, so 0.025 is 100 mVpp differential")
    parser.add_argument("--library", default=None, help="libngspice to load")
    parser.add_argument("--stretch", type=float, default=1.0, help="settling times times this, for a check of the settling")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        if missing := [name for name in names if not os.environ.get(name)]:
            raise TrimError(f"{', '.join(missing)} not set: the trim runs under the sign-off command bench")
        root = Path(__file__).resolve().parent.parent
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = deck(folder / "trim.sp", root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root / arguments.body)
        # A mismatch sample is judged on gain and offset alone, so it skips the tone.
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        with open(folder / "trim.log", "w") as log:
            session = Session(log, **({"library": arguments.library} if arguments.library else {}))
            session.command(f"source {path}")
            base = Timing()
            timing = dataclasses.replace(base, first=base.first * arguments.stretch, level=base.level * arguments.stretch,
                                         code=base.code * arguments.stretch, end=base.end * arguments.stretch)
            tester = PoweredTester(session, float(os.environ["SIGNOFF_VDD"]), timing=timing)
            trim = search(tester, arguments.target_db)
            hd3 = None if sample else tester.distortion(trim.code, arguments.tone_volts, arguments.tone_hz)
    except (TrimError, SessionError, measure.MeasureError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    record = trim.record() | {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
                              "hd3_dbc": hd3, "simulated_us": tester.now * 1e6, "segments": tester.segments}
    (folder / "trim_record.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"offset_mv = {trim.offset_at_mid * 1e3:.4f}")
    print(f"code = {trim.code}")
    print(f"gain_db = {trim.gain_db:.4f}")
    if hd3 is not None:
        print(f"hd3_dbc = {hd3:.2f}")
    print(f"simulated_us = {tester.now * 1e6:.2f}")
    if trim.at_end:
        print(f"note: the search ended on code {trim.code}, an end of the trim range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
