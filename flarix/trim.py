"""Production gain trim.

The tester keeps the part powered and reads a DC differential input and the output it gives. At code 8 it reads
both levels, which gives the gain and the output offset before trim. The offset is referred to the input, and each
later probe changes the code with the input held and reads that one level. The trim binary-searches the code whose
gain lies nearest the target, probes the neighbouring code as well (a plain search can end a whole step short), and
reads the final code at both levels, so that its reported gain rests on its own offset.

Each channel has its own code. With bw high the ring runs at half the rate and settles half as fast, so every
settling time and reading window doubles, and the ADC's period with it.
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
# Step limit of a run that reads no distortion. At tt the search read 0.005 dB and 0.003 mV from a 0.1 ns limit.
SAMPLE_STEP = 0.5e-9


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


@dataclasses.dataclass(frozen=True)
class LevelReading:
    """Differential input and output at one level, in volts, read after a code change with the input held."""

    code: int
    input: float
    output: float

    def gain(self, input_offset):
        """Gain against an input-referred offset: the output is gain times (input + input_offset)."""
        return self.output / (self.input + input_offset)


def checked(reading):
    values = (reading.input_high, reading.input_low, reading.output_high, reading.output_low)
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise TrimError(f"code {reading.code}: the reading {values} is not four finite numbers")
    if abs(reading.input_high - reading.input_low) < 1e-4:
        raise TrimError(f"code {reading.code}: the input step is {reading.input_high - reading.input_low:g} V, so no gain can be read")
    if reading.gain <= 0:
        raise TrimError(f"code {reading.code}: the gain reads {reading.gain:g}, not positive")
    return reading


def checked_level(reading, input_offset):
    values = (reading.input, reading.output)
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise TrimError(f"code {reading.code}: the one-level reading {values} is not two finite numbers")
    if abs(reading.input + input_offset) < 1e-4:
        raise TrimError(f"code {reading.code}: the input less its offset is {reading.input + input_offset:g} V, so no gain can be read")
    if reading.gain(input_offset) <= 0:
        raise TrimError(f"code {reading.code}: the gain reads {reading.gain(input_offset):g}, not positive")
    return reading


@dataclasses.dataclass
class Trim:
    code: int
    gain_db: float
    offset_at_mid: float
    input_offset: float
    final: StepReading
    readings: list
    probes: dict

    @property
    def at_end(self):
        return self.code in (CODES[0], CODES[-1])

    def record(self):
        return {
            "code": self.code,
            "gain_db": self.gain_db,
            "offset_mv_at_code_8": self.offset_at_mid * 1e3,
            "input_offset_mv": self.input_offset * 1e3,
            "offset_mv_at_final_code": self.final.offset * 1e3,
            "search_ended_on_an_end_code": self.at_end,
            "two_level_readings": [dataclasses.asdict(reading) | {"gain_db": reading.gain_db, "offset_mv": reading.offset * 1e3}
                                   for reading in self.readings],
            "probes": [{"code": code, "gain_db": gain_db} for code, gain_db in self.probes.items()],
        }


def search(tester, target_db):
    """The code whose gain lies nearest target_db, found by binary search on a gain that rises with the code.

    Code 8 is read at both levels, and its offset, referred to the input, turns each later one-level probe into a
    gain. The final code is read at both levels again, and its gain is reported from that reading alone.
    """
    first = checked(tester.step(MID_CODE))
    if first.code != MID_CODE:
        raise TrimError(f"asked for code {MID_CODE}, read code {first.code}")
    input_offset = first.offset / first.gain
    gains = {MID_CODE: first.gain_db}

    def gain_db(code):
        if code not in gains:
            reading = checked_level(tester.probe(code), input_offset)
            if reading.code != code:
                raise TrimError(f"asked for code {code}, read code {reading.code}")
            gains[code] = 20 * math.log10(reading.gain(input_offset))
        return gains[code]

    low, high = CODES[0], CODES[-1]
    while low < high:
        middle = (low + high + 1) // 2
        if gain_db(middle) <= target_db:
            low = middle
        else:
            high = middle - 1

    candidates = [code for code in (low, low + 1) if code in CODES]
    best = min(candidates, key=lambda code: (abs(gain_db(code) - target_db), code))
    readings = [first]
    if best == MID_CODE:
        final = first
    else:
        final = checked(tester.step(best))
        if final.code != best:
            raise TrimError(f"asked for code {best}, read code {final.code}")
        readings.append(final)
    return Trim(best, final.gain_db, first.offset, input_offset, final, readings, gains)


@dataclasses.dataclass(frozen=True)
class Timing:
    """Times of the powered search, in seconds.

    Each reading averages the last `read` of its segment, a whole number of the ADC's 100 ns periods. A level
    change reverses the whole step and needs longer than a code change with the input held, which moves the
    output by a third of it at most. A run at tt with every time doubled and the first step at 2.4 us kept the
    same code, and its trimmed gain lay 0.019 dB from this timing's.
    """

    first: float = 1.0e-6
    level: float = 1.0e-6
    code: float = 0.7e-6
    read: float = 0.2e-6
    tone_settle: float = 1.0e-6
    tone_window: float = 1.0e-6
    print_step: float = 0.1e-9
    end: float = 40e-6


class PoweredTester:
    """The whole macro in one ngspice session, powered from the start and never reset between probes.

    A two-level step reads the level it finds, then flips the input and reads again. A one-level probe changes
    the code with the input held and reads that level.
    """

    def __init__(self, session, vdd, step_volts=0.01, common=0.8, timing=Timing(), bw=0, ramp=0.0):
        self.session, self.vdd, self.step_volts, self.common, self.timing = session, vdd, step_volts, common, timing
        self.bw = bw
        # A part powered by a supply ramp is read from the ramp's end, as a tester counts.
        self.code, self.level, self.now, self.segments, self.ramp = None, 1, ramp, 0, ramp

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
        # ngspice puts a breakpoint at the target either way, but a stop on equality, which it tests to a
        # few ulps, once let a 1 MHz run pass 10.2 us and go on to the transient's end.
        self.session.command(f"stop when time ge {target:.9g}")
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

    def check_ramp(self):
        """A search counted from a supply ramp needs the part unpowered at time zero and powered at the ramp's end."""
        time, supply = self.session.vector("time"), self.session.vector("vdd")
        start = supply[0]
        end = measure.mean(time, supply, self.ramp, self.now)
        if not (abs(start) <= 0.05 * self.vdd and abs(end - self.vdd) <= 0.01 * self.vdd):
            raise TrimError(f"vdd reads {start:.3f} V at time zero and {end:.3f} V after {self.ramp:g} s, "
                            f"not a ramp from 0 V to {self.vdd:g} V")

    def check_channel(self):
        """The part must run in the channel being searched, so bw is read back with every reading."""
        time = self.session.vector("time")
        level = measure.mean(time, self.session.vector("bw"), self.now - self.timing.read, self.now)
        if not abs(level - self.bw * self.vdd) <= 0.1 * self.vdd:
            raise TrimError(f"bw reads {level:.3f} V, not the {self.bw * self.vdd:g} V of the channel being searched")

    def reading(self):
        self.check_channel()
        return self.read("inp", "inn"), self.read("outp", "outn")

    def step(self, code):
        found = {}
        if self.segments == 0:
            self.apply_code(code)
            self.apply_level(1)
            self.session.command("save outp outn inp inn bw" + (" vdd" if self.ramp else ""))
            self.run(self.timing.first)
            if self.ramp:
                self.check_ramp()
        elif code != self.code:
            self.apply_code(code)
            self.run(self.timing.code)
        found[self.level] = self.reading()
        self.apply_level(-self.level)
        self.run(self.timing.level)
        found[self.level] = self.reading()
        (input_high, output_high), (input_low, output_low) = found[1], found[-1]
        return StepReading(code, input_high, input_low, output_high, output_low)

    def probe(self, code):
        """One level at code, read a code change after the last reading."""
        if self.segments == 0:
            raise TrimError("a one-level probe needs the part powered and settled by a two-level step first")
        if code != self.code:
            self.apply_code(code)
            self.run(self.timing.code)
        input_level, output_level = self.reading()
        return LevelReading(code, input_level, output_level)

    def distortion(self, code, amplitude, frequency):
        """HD3 in dBc of the differential output for a tone of amplitude volts a side, one coherent window
        after the settling time."""
        if code != self.code:
            self.apply_code(code)
        self.apply_level(0)
        # The tone starts at zero phase where it is switched on. With its phase counted from time zero it began
        # with a step, whose ringing moved HD3 by 3 dB with the length of the search.
        self.session.command(f"alter @vtonep[sin] = [ 0 {amplitude:g} {frequency:g} {self.now:.9g} ]")
        self.session.command(f"alter @vtonen[sin] = [ 0 {-amplitude:g} {frequency:g} {self.now:.9g} ]")
        self.run(self.timing.tone_settle + self.timing.tone_window)
        time = self.session.vector("time")
        output = self.session.vector("outp") - self.session.vector("outn")
        start = self.now - self.timing.tone_window
        fundamental = abs(measure.tone(time, output, frequency, start, self.now))
        third = abs(measure.tone(time, output, 3 * frequency, start, self.now))
        return measure.db(third / fundamental)


def deck(path, root, header, netlist, body, bw=0, ramp=0.0):
    path.write_text("\n".join([
        "* Flarix production trim, one powered part",
        f".param bw={bw}",
        f".param supply_ramp={ramp:.9g}",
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
    parser.add_argument("--bw", type=int, choices=[0, 1], default=0, help="the channel searched, 1 for the 1 MHz channel")
    parser.add_argument("--tone-hz", type=float, default=None, help="default 1 MHz, or 0.5 MHz with bw high")
    parser.add_argument("--tone-volts", type=float, default=0.025, help="peak a side, so 0.025 is 100 mVpp differential")
    parser.add_argument("--library", default=None, help="libngspice to load")
    parser.add_argument("--stretch", type=float, default=1.0, help="settling times times this, for a check of the settling")
    parser.add_argument("--print-step", type=float, default=None,
                        help="tran print step and step limit, s; default 0.1 ns with the tone and SAMPLE_STEP for a mismatch sample")
    parser.add_argument("--no-tone", action="store_true", help="stop after the search, as a mismatch sample does")
    parser.add_argument("--ramp", type=float, default=0.0,
                        help="length of the body's supply ramp, s, from whose end the search counts its time")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        if missing := [name for name in names if not os.environ.get(name)]:
            raise TrimError(f"{', '.join(missing)} not set: the trim runs under the sign-off command bench")
        root = Path(__file__).resolve().parent.parent
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = deck(folder / "trim.sp", root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root / arguments.body,
                    arguments.bw, arguments.ramp)
        tone_hz = arguments.tone_hz or 1e6 / (1 + arguments.bw)
        # A mismatch sample is judged on gain and offset alone, so it skips the tone and its transient ends with
        # the search.
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        tone = not (sample or arguments.no_tone)
        print_step = arguments.print_step or (Timing.print_step if tone else SAMPLE_STEP)
        with open(folder / "trim.log", "w") as log:
            session = Session(log, **({"library": arguments.library} if arguments.library else {}))
            session.command(f"source {path}")
            base = Timing()
            # The 1 MHz channel settles half as fast, and its ADC period is twice as long.
            slow = 1 + arguments.bw
            stretch = arguments.stretch * slow
            # The tone is read over one period after the channel's settling time.
            timing = dataclasses.replace(base, first=base.first * stretch, level=base.level * stretch,
                                         code=base.code * stretch, end=base.end * stretch + arguments.ramp, read=base.read * slow,
                                         tone_settle=base.tone_settle * slow, tone_window=1 / tone_hz,
                                         print_step=print_step)
            tester = PoweredTester(session, float(os.environ["SIGNOFF_VDD"]), timing=timing, bw=arguments.bw,
                                   ramp=arguments.ramp)
            trim = search(tester, arguments.target_db)
            hd3 = tester.distortion(trim.code, arguments.tone_volts, tone_hz) if tone else None
    except (TrimError, SessionError, measure.MeasureError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    record = trim.record() | {"bw": arguments.bw, "tone_hz": tone_hz, "corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
                              "hd3_dbc": hd3, "simulated_us": tester.now * 1e6, "segments": tester.segments,
                              "print_step_ns": timing.print_step * 1e9, "stretch": arguments.stretch, "ramp_us": arguments.ramp * 1e6}
    (folder / "trim_record.json").write_text(json.dumps(record, indent=1) + "\n")
    # The 1 MHz channel's figures carry its name.
    channel = "_1mhz" if arguments.bw else ""
    print(f"offset{channel}_mv = {trim.offset_at_mid * 1e3:.4f}")
    print(f"input_offset{channel}_mv = {trim.input_offset * 1e3:.4f}")
    print(f"final_offset{channel}_mv = {trim.final.offset * 1e3:.4f}")
    print(f"code{channel} = {trim.code}")
    print(f"gain{channel}_db = {trim.gain_db:.4f}")
    if hd3 is not None:
        print(f"hd3{channel}_dbc = {hd3:.2f}")
    print(f"simulated{channel}_us = {tester.now * 1e6:.2f}")
    if trim.at_end:
        print(f"note: the search ended on code {trim.code}, an end of the trim range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
