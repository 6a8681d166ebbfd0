"""Order of the sequencer's six outputs in a transient record of the sequencer alone, in each channel.

After the start, each clock period must end with exactly one output high, and each output must stay high
for the channel's clocks a state (one with bw low, two with bw high) and then hand over to the next (s6 is
followed by s1). At no instant may two outputs that are not neighbours both stand above half of vdd. A
wrong period and a spell of two non-neighbours high each count one fault.

    python3 -m flarix.seqcheck [--raw sequence.raw] [--start 30e-9]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy

from flarix import stress

OUTPUTS = [f"s{k}" for k in range(1, 7)]
# The outputs of each channel's sequencer in the record, and its clock periods a state
CHANNELS = {"2mhz": (OUTPUTS, 1), "1mhz": ([f"{name}_1mhz" for name in OUTPUTS], 2)}
LEAST_STATES = 12


class SequenceError(Exception):
    pass


def neighbours(first, second):
    return (first - second) % 6 in (1, 5)


def rising_edges(time, signal, level):
    """Times where signal rises through level, interpolated."""
    k = numpy.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def check(vectors, start, outputs=OUTPUTS, clocks=1, before=0.5e-9):
    """Periods read, wrong periods and spells of two non-neighbours high, each a list of findings."""
    time = vectors.get("time")
    if time is None or len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise SequenceError("the record's time is missing, too short or not increasing")
    supply = stress.voltage(vectors, "vdd")
    half = numpy.broadcast_to(supply, time.shape) / 2
    names = list(outputs)
    high = numpy.array([stress.voltage(vectors, name) for name in names]) > half
    clock = stress.voltage(vectors, "clk")
    edges = rising_edges(time, clock, float(numpy.median(half)))
    edges = edges[edges >= start]
    least = LEAST_STATES * clocks
    if len(edges) < least + 1:
        raise SequenceError(f"{max(len(edges) - 1, 0)} clock periods after {start * 1e9:g} ns, fewer than {least}")
    # held counts the periods of the present output. The first run after the start or after a wrong
    # period is partial, so it may be short but not long.
    wrong, previous, held, partial = [], None, 0, True
    for first, last in zip(edges[:-1], edges[1:]):
        at = last - before
        k = int(numpy.searchsorted(time, at))
        lit = [n for n in range(6) if high[n, k]]
        if len(lit) != 1:
            wrong.append(f"{', '.join(names[n] for n in lit) or 'no output'} high at {at * 1e9:.2f} ns")
            previous = None
            continue
        now = lit[0]
        if previous is None:
            held, partial = 1, True
        elif now == previous:
            held += 1
            if held == clocks + 1:
                wrong.append(f"{names[now]} high for more than {clocks} periods at {at * 1e9:.2f} ns")
        elif now == (previous + 1) % 6:
            if not partial and held < clocks:
                wrong.append(f"{names[previous]} high for {held} periods, not {clocks}, before {at * 1e9:.2f} ns")
            held, partial = 1, False
        else:
            wrong.append(f"{names[now]} after {names[previous]} at {at * 1e9:.2f} ns")
            held, partial = 1, True
        previous = now
    after = time >= edges[0]
    both = numpy.zeros(time.shape, dtype=bool)
    for first in range(6):
        for second in range(first + 1, 6):
            if not neighbours(first, second):
                both |= high[first] & high[second]
    both &= after
    opens = numpy.nonzero(both & ~numpy.concatenate(([False], both[:-1])))[0]
    spells = [f"two non-neighbours of {names[0]} to {names[-1]} high from {time[k] * 1e9:.3f} ns" for k in opens]
    return len(edges) - 1, wrong, spells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.seqcheck")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="sequence.raw")
    parser.add_argument("--start", type=float, default=30e-9, help="first clock edge read, after the reset and its synchroniser")
    arguments = parser.parse_args(argv)
    periods, wrong, spells = {}, [], []
    try:
        vectors = stress.read_raw(Path(arguments.folder) / arguments.raw)
        for channel, (outputs, clocks) in CHANNELS.items():
            periods[channel], channel_wrong, channel_spells = check(vectors, arguments.start, outputs, clocks)
            wrong += channel_wrong
            spells += channel_spells
    except (SequenceError, stress.StressError, ValueError) as error:
        print(f"Error: sequence: {error}", file=sys.stderr)
        return 1
    for channel in CHANNELS:
        print(f"periods_{channel} = {periods[channel]}")
    print(f"steps_wrong = {len(wrong)}")
    print(f"non_neighbour_spells = {len(spells)}")
    print(f"faults = {len(wrong) + len(spells)}")
    for finding in (wrong + spells)[:10]:
        print(f"note: {finding}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
