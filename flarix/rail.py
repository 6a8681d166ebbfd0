"""Readings of the boosted rail against vdd, from a transient record.

The boost runs from its enable's last rise through half of vdd, counted from the end of the supply
ramp, the first moment vdd reaches its final level; the enable must end high, and its earlier rises are
counted too. The rail itself is no clear sign, since at ff_hot it stands only about 0.15 V above vdd.
A well on the rail is the body of any transistor, thin or thick, whose body node is the rail. Its
junction with a source or drain is forward-biased by that terminal's excess over the body for a pMOS,
and by the body's excess over the terminal for an nMOS.

    python3 -m flarix.rail --deck D --netlist F [F ...] --cells C [C ...] --rail NODE --out S

writes the .save lines that a deck includes so that its record holds the nodes of those devices.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from flarix import stress
from flarix.measure import MeasureError, mean

MOS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_g5v0d10v5",
}


@dataclass
class Reading:
    value: float
    where: str
    time: float


def well_devices(paths, cells, rail):
    """Transistors inside instances of cells whose body is the node rail."""
    subckts, top = stress.parse(paths)
    missing = [cell for cell in cells if cell not in subckts]
    if missing:
        raise MeasureError(f"cells {', '.join(missing)} are not defined in {', '.join(map(str, paths))}")
    found, _ = stress.walk(subckts, top, set(cells), MOS)
    wells = [device for device in found if device.body == rail.lower()]
    if not wells:
        raise MeasureError(f"no transistor inside {', '.join(cells)} has its body on {rail}")
    return wells


def _time(vectors):
    if "time" not in vectors:
        raise MeasureError("the record has no time vector")
    time = vectors["time"]
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the record's time is too short or runs backwards")
    return time


def _node(vectors, node, time):
    return numpy.broadcast_to(stress.voltage(vectors, node), time.shape)


def well_forward(wells, vectors):
    """Largest forward bias of a source or drain junction of a well on the rail."""
    time = _time(vectors)
    worst = None
    for device in wells:
        body = _node(vectors, device.body, time)
        for terminal, node in (("source", device.source), ("drain", device.drain)):
            level = _node(vectors, node, time)
            forward = level - body if "pfet" in device.model else body - level
            k = int(numpy.argmax(forward))
            if worst is None or forward[k] > worst.value:
                worst = Reading(float(forward[k]), f"{terminal} of {device.path}", float(time[k]))
    return worst


def ramp_end(vectors, vdd="vdd"):
    """First moment vdd reaches its final level, within 0.1%."""
    time = _time(vectors)
    supply = _node(vectors, vdd, time)
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"{vdd} ends at {final:g} V")
    return float(time[numpy.argmax(supply >= 0.999 * final)])


def enable_time(vectors, enable, vdd="vdd"):
    """Time from the end of the ramp to the enable's last rise through half of vdd, and the count of its rises.

    The enable must end high. Its earlier rises are counted from the moment vdd passes a third of its
    final level, where its logic has a level.
    """
    time = _time(vectors)
    supply = _node(vectors, vdd, time)
    if supply[-1] <= 0:
        raise MeasureError(f"{vdd} never rises")
    above = _node(vectors, enable, time) - supply / 2
    if above[-1] <= 0:
        raise MeasureError(f"{enable} ends low; the boost does not run")
    live = supply >= supply[-1] / 3
    rising = numpy.nonzero((above[1:] > 0) & (above[:-1] <= 0) & live[:-1])[0]
    if not len(rising):
        raise MeasureError(f"{enable} never rises once {vdd} passes a third of its level")
    k = rising[-1]
    crossing = time[k] - above[k] * (time[k + 1] - time[k]) / (above[k + 1] - above[k])
    return float(crossing) - ramp_end(vectors, vdd), len(rising)


def common_end(vectors, positive="outp", negative="outn", period=100e-9, level=0.9):
    """The common mode of two nodes less level, averaged over the record's last period."""
    time = _time(vectors)
    if time[-1] - time[0] < period:
        raise MeasureError(f"the record spans {time[-1] - time[0]:g} s, less than the {period:g} s period")
    common = (_node(vectors, positive, time) + _node(vectors, negative, time)) / 2
    return mean(time, common, time[-1] - period, time[-1]) - level


def rail_above(vectors, rail, vdd="vdd"):
    """Largest excess of the rail over vdd."""
    time = _time(vectors)
    above = _node(vectors, rail, time) - _node(vectors, vdd, time)
    k = int(numpy.argmax(above))
    return Reading(float(above[k]), rail, float(time[k]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.rail")
    parser.add_argument("--deck", required=True, help="the bench, whose top-level instances are walked")
    parser.add_argument("--netlist", nargs="+", required=True, help="files that define the subcircuits")
    parser.add_argument("--cells", nargs="+", required=True, help="cells that hold wells on the rail")
    parser.add_argument("--rail", required=True, help="the rail's node as the simulator names it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        paths = [args.deck] + args.netlist
        wells = well_devices(paths, args.cells, args.rail)
        nodes = sorted({n for d in wells for n in (d.drain, d.source, d.body)} - stress.GROUND)
        lines = [f"* Generated by flarix.rail from {' '.join(map(str, paths))}, do not edit",
                 f"* Nodes of the {len(wells)} transistors whose body is {args.rail}"]
        Path(args.out).write_text("\n".join(lines + [f".save v({node})" for node in nodes]) + "\n")
    except (MeasureError, stress.StressError, OSError) as error:
        print(f"rail: error: {error}", file=sys.stderr)
        Path(args.out).unlink(missing_ok=True)
        return 1
    print(f"rail: {len(wells)} wells on {args.rail} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
