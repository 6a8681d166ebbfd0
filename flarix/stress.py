"""Terminal voltages of the thin-oxide transistors inside chosen subcircuits, from a transient record.

The netlist gives each transistor's drain, gate, source and body as the simulator names those nodes, and the
record gives their voltages. The stress of a device is its largest gate-to-source, gate-to-drain or
drain-to-source voltage over the record. Gate-to-body is kept apart, since a switch that is on carries its
source potential in the channel under the gate.

    python3 -m flarix.stress --deck D --netlist F [F ...] --cells C [C ...] [--ammeters P] --out S

writes the .save lines that a deck includes so that its record holds those nodes.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

THIN = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
}
KIT = ("sky130_fd_pr__", "sky130_fd_sc_")
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str


@dataclass
class Subckt:
    ports: list
    instances: list
    sources: list


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    cell: str


def cards(path, title=False):
    """Logical lines of a SPICE file, lower case, continuations joined, comments and control blocks dropped.

    With title set the first line is a deck's title, as ngspice reads it, whatever it holds.
    """
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such netlist")
    joined, control = [], False
    lines = path.read_text(errors="replace").splitlines()
    for raw in lines[1:] if title else lines:
        line = raw.split("$")[0].rstrip().lower()
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StressError(f"{path}: a continuation line opens the file")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def parse(paths):
    """Subcircuits and top-level instances of the given files, read as one deck whose title is the first line."""
    subckts, top = {}, Subckt([], [], [])
    for number, path in enumerate(paths):
        lines = cards(path, title=number == 0)
        current = top
        for line in lines:
            words = line.split()
            head = words[0]
            if head == ".subckt":
                if current is not top:
                    raise StressError(f"{path}: subcircuit {words[1]} opens inside another")
                name = words[1]
                current = Subckt([w for w in words[2:] if "=" not in w], [], [])
                opened = (name, path)
            elif head == ".ends":
                if current is top:
                    raise StressError(f"{path}: .ends without .subckt")
                # A deck may carry a copy of a cell that signoff also writes; only equal copies agree.
                name = opened[0]
                if name in subckts and subckts[name] != current:
                    raise StressError(f"{path}: subcircuit {name} is defined twice, differently")
                subckts[name] = current
                current = top
            elif head.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                if len(plain) < 2:
                    raise StressError(f"{path}: instance {head} names no cell")
                current.instances.append(Instance(head, plain[:-1], plain[-1]))
            elif head.startswith("m"):
                if len(words) < 6:
                    raise StressError(f"{path}: transistor {head} has too few fields")
                current.instances.append(Instance(head, words[1:5], words[5]))
            elif head.startswith("v") and len(words) >= 3:
                current.sources.append(head)
        if current is not top:
            raise StressError(f"{path}: a subcircuit is not closed")
    return subckts, top


def walk(subckts, top, cells, models=THIN):
    """Devices of the given models (thin-oxide by default) inside instances of cells, and the paths of those instances."""
    found, scopes = [], []

    def visit(block, path, mapping, inside):
        for instance in block.instances:
            full = f"{path}.{instance.name}" if path else instance.name
            nodes = [node if node in GROUND else mapping.get(node, f"{path}.{node}" if path else node)
                     for node in instance.nodes]
            cell = instance.cell
            if cell.startswith(KIT[0]) and cell not in subckts:
                if inside and cell in models:
                    if len(nodes) != 4:
                        raise StressError(f"{full}: {cell} has {len(nodes)} terminals, not 4")
                    found.append(Device(full, cell, *nodes, inside))
                continue
            if cell not in subckts:
                if cell.startswith(KIT[1]) and not inside:
                    continue
                raise StressError(f"{full}: cell {cell} is not defined")
            child = subckts[cell]
            if len(child.ports) != len(nodes):
                raise StressError(f"{full}: {len(nodes)} nodes for the {len(child.ports)} ports of {cell}")
            now = cell if cell in cells else inside
            if cell in cells:
                scopes.append((full, cell))
            visit(child, full, dict(zip(child.ports, nodes)), now)

    visit(top, "", {}, None)
    return found, scopes


def devices(paths, cells):
    subckts, top = parse(paths)
    missing = [cell for cell in cells if cell not in subckts]
    if missing:
        raise StressError(f"cells {', '.join(missing)} are not defined in {', '.join(map(str, paths))}")
    found, scopes = walk(subckts, top, set(cells))
    if not scopes:
        raise StressError(f"no instance of {', '.join(cells)} in the deck")
    if not found:
        raise StressError(f"no thin-oxide device inside {', '.join(cells)}")
    return found, scopes, subckts


def save_lines(found, ammeters=()):
    nodes = sorted({n for device in found for n in (device.drain, device.gate, device.source, device.body)} - GROUND)
    return [f".save v({node})" for node in nodes] + [f".save i({name})" for name in ammeters]


def ammeter_names(paths, cell):
    """Voltage sources inside every instance of cell, as ngspice names their branches."""
    subckts, top = parse(paths)
    if cell not in subckts:
        raise StressError(f"cell {cell} is not defined")
    _, scopes = walk(subckts, top, {cell})
    names = []
    for path, _ in scopes:
        parts = path.split(".")
        for source in subckts[cell].sources:
            names.append(f"{source[0]}.{'.'.join(parts)}.{source}")
    if not names:
        raise StressError(f"no voltage source inside an instance of {cell}")
    return names


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real data), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such record")
    blob = path.read_bytes()
    names, count, points, flags, at = [], None, None, "", 0
    while True:
        end = blob.find(b"\n", at)
        if end < 0:
            raise StressError(f"{path}: the header has no data section")
        line = blob[at:end].decode(errors="replace")
        at = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags":
            flags = line.split(":", 1)[1].strip().lower()
        elif key == "no. variables":
            count = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            if count is None:
                raise StressError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = blob.find(b"\n", at)
                parts = blob[at:end].decode(errors="replace").split()
                at = end + 1
                if len(parts) < 3:
                    raise StressError(f"{path}: a garbled variable line")
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count:
        raise StressError(f"{path}: the header lacks the variable count, point count or names")
    if "complex" in flags:
        raise StressError(f"{path}: complex data, not a transient record")
    if key == "binary":
        data = numpy.frombuffer(blob, dtype="<f8", count=count * points, offset=at) if len(blob) - at >= 8 * count * points else None
        if data is None:
            raise StressError(f"{path}: {len(blob) - at} data bytes for {count} vectors of {points} points")
        data = data.reshape(points, count)
    else:
        words = blob[at:].decode(errors="replace").split()
        try:
            numbers = [float(w) for k, w in enumerate(words) if k % (count + 1) != 0]
        except ValueError as error:
            raise StressError(f"{path}: a data value is not a number ({error})") from None
        if len(numbers) != count * points:
            raise StressError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
        data = numpy.array(numbers).reshape(points, count)
    if not numpy.all(numpy.isfinite(data)):
        raise StressError(f"{path}: non-finite data")
    return {name: data[:, k].copy() for k, name in enumerate(names)}


def voltage(vectors, node):
    if node in GROUND:
        return 0.0
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise StressError(f"the record holds no voltage of node {node}")


@dataclass
class Stress:
    value: float
    device: str
    pair: str
    time: float


def measure(found, vectors, switch_cell=None):
    """Worst gate-source, gate-drain or drain-source voltage, and the worst gate-to-body of switch_cell's devices."""
    if "time" not in vectors:
        raise StressError("the record has no time vector")
    time = vectors["time"]
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise StressError("the record's time is too short or runs backwards")
    worst, body = None, None
    for device in found:
        d, g, s, b = (numpy.broadcast_to(voltage(vectors, n), time.shape)
                      for n in (device.drain, device.gate, device.source, device.body))
        for pair, difference in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            k = int(numpy.argmax(numpy.abs(difference)))
            value = float(abs(difference[k]))
            if worst is None or value > worst.value:
                worst = Stress(value, device.path, pair, float(time[k]))
        if switch_cell and device.cell == switch_cell:
            k = int(numpy.argmax(numpy.abs(g - b)))
            value = float(abs(g[k] - b[k]))
            if body is None or value > body.value:
                body = Stress(value, device.path, "gb", float(time[k]))
    if switch_cell and body is None:
        raise StressError(f"no thin-oxide device inside {switch_cell}")
    return worst, body


def boosted(found, vectors, lines, vdd="vdd"):
    """Worst stress that the boost adds: gate-source, gate-drain or drain-source of each device with a drain,
    gate or source on one of lines, read only at the instants where such a terminal stands above vdd.

    A body on the rail does not count, since its junction is read apart as the rail's wells.
    """
    if "time" not in vectors:
        raise StressError("the record has no time vector")
    time = vectors["time"]
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise StressError("the record's time is too short or runs backwards")
    lines = set(lines)
    if not lines:
        raise StressError("no boosted line named")
    supply = numpy.broadcast_to(voltage(vectors, vdd), time.shape)
    worst, touching = None, 0
    for device in found:
        terminals = {"d": device.drain, "g": device.gate, "s": device.source}
        on_line = [node for node in terminals.values() if node in lines]
        if not on_line:
            continue
        touching += 1
        d, g, s = (numpy.broadcast_to(voltage(vectors, terminals[k]), time.shape) for k in "dgs")
        above = numpy.zeros(time.shape, dtype=bool)
        for node in on_line:
            above |= numpy.broadcast_to(voltage(vectors, node), time.shape) > supply
        if not numpy.any(above):
            continue
        for pair, difference in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            size = numpy.where(above, numpy.abs(difference), -numpy.inf)
            k = int(numpy.argmax(size))
            value = float(size[k])
            if worst is None or value > worst.value:
                worst = Stress(value, device.path, pair, float(time[k]))
    if not touching:
        raise StressError(f"no thin-oxide device has a terminal on {', '.join(sorted(lines))}")
    if worst is None:
        raise StressError(f"none of {', '.join(sorted(lines))} stands above {vdd} in the record")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.stress")
    parser.add_argument("--deck", required=True, help="the bench, whose top-level instances are walked")
    parser.add_argument("--netlist", nargs="+", required=True, help="files that define the subcircuits")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--ammeters", default=None, help="also save the currents of the sources inside this cell")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        paths = [args.deck] + args.netlist
        found, scopes, _ = devices(paths, args.cells)
        ammeters = ammeter_names(paths, args.ammeters) if args.ammeters else []
        lines = [f"* Generated by flarix.stress from {' '.join(map(str, paths))}, do not edit",
                 f"* Nodes of the {len(found)} thin-oxide devices inside {len(scopes)} instances of {', '.join(args.cells)}"]
        Path(args.out).write_text("\n".join(lines + save_lines(found, ammeters)) + "\n")
    except (StressError, OSError, ValueError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        Path(args.out).unlink(missing_ok=True)
        return 1
    print(f"stress: {len(found)} devices in {len(scopes)} instances -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
