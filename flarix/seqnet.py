"""Transistor netlist of the sequencer, and a nodeset that holds it in one state.

Turns a Yosys JSON netlist of flarix_seq (the routed block's final netlist, read with the kit's Liberty)
into a SPICE subcircuit of sky130_fd_sc_hd cells, with each cell's pins in the order of its .subckt line in
the kit's cell SPICE. It also writes a .nodeset include that puts the sequencer's flops in a chosen state,
so that an operating point with the clock held lands in that state and not in an arbitrary or metastable
one. With --extracted the nodeset names the flops' nodes as the flat extraction does.

    python3 -m flarix.seqnet [--json J] [--spice S] [--nodeset N [--extracted E]] [--prefix xpath.xseq.]
"""

import argparse
import json
import os
import re
import sys

TOP = "flarix_seq"
PORTS = ["clk", "rst_n", "bw", "s1", "s2", "s3", "s4", "s5", "s6"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Storage and clock nodes of each kit flop, read from the transistors of the kit's cell SPICE.
# Roles: q and qb hold the slave latch, d and db follow D through the master, clkb and clkd are
# the internal clock phases. With CLK held low the master is transparent and only the slave is
# bistable, but setting every node speeds the first Newton solve, which keeps ngspice away from
# gmin stepping (that drops the nodesets and lands in the reset state).
FLOP_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": {
        "q": ["a_1108_47#"], "qb": ["a_1283_21#"],
        "d": ["a_761_289#"], "db": ["a_543_47#", "a_448_47#"],
        "clkb": ["a_27_47#"], "clkd": ["a_193_47#"],
    },
    "sky130_fd_sc_hd__dfstp_1": {
        "q": ["a_1032_413#"], "qb": ["a_1182_261#", "a_1602_47#"],
        "d": ["a_652_21#"], "db": ["a_476_47#", "a_381_47#"],
        "clkb": ["a_27_47#"], "clkd": ["a_193_47#"],
    },
}

# Flops named by the net on their Q pin, and the Johnson code of each state, bit 0 first
COUNT_BITS = {"count_q_0": 0, "count_q_1": 1, "count_q_2": 2}
CODES = {1: 0b000, 2: 0b001, 3: 0b011, 4: 0b111, 5: 0b110, 6: 0b100}
SYNC_BITS = ("sync1_q", "sync2_q")
# The hold flop is low in the nodeset, the second clock of a state with bw high and every clock with bw
# low, so the count's nodes are the same in both channels. Its master follows bw, a .param of the deck.
HOLD_BIT = "hold_q"


def states_with_bit(bit, ahead=0):
    """States whose code, or the code of the state `ahead` places on, has the bit set."""
    return [k for k in sorted(CODES) if CODES[(k - 1 + ahead) % 6 + 1] >> bit & 1]


def high_in(states):
    """A deck expression that is vdd when the deck's state parameter is one of the given states."""
    if not states:
        return "0"
    return "{%s > 0 ? vdd : 0}" % "+".join("(state==%d)" % k for k in states)


def low_in(states):
    if not states:
        return "{vdd}"
    return "{%s > 0 ? 0 : vdd}" % "+".join("(state==%d)" % k for k in states)


class NetlistError(Exception):
    pass


def read_kit_pins(path, wanted):
    """Port order of each wanted cell, from its .subckt line (continuations included)."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in wanted:
            ports = words[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            pins[words[1]] = [p for p in ports if "=" not in p]
            i = j
            continue
        i += 1
    missing = sorted(set(wanted) - set(pins))
    if missing:
        raise NetlistError("cells not found in %s: %s" % (path, ", ".join(missing)))
    return pins


def spice_name(name):
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return clean.lower()


def net_names(module):
    """One SPICE name per bit: ports first, then public nets, then numbered internal nets."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for k, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError("port %s bit %d is tied to constant %s" % (port, k, bit))
            names[bit] = spice_name(port if len(bits) == 1 else "%s_%d" % (port, k))
    public = sorted((n, v) for n, v in module["netnames"].items() if not v.get("hide_name", 0))
    for net, info in public:
        bits = info["bits"]
        for k, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            names[bit] = spice_name(net if len(bits) == 1 else "%s_%d" % (net, k))
    hidden = 0
    for info in module["netnames"].values():
        for bit in info["bits"]:
            if not isinstance(bit, str) and bit not in names:
                hidden += 1
                names[bit] = "n%d" % hidden
    used = {}
    for bit, name in names.items():
        if name in used or name in ("vdd", "vss"):
            raise NetlistError("net name %s is not unique" % name)
        used[name] = bit
    return names


def build(module, kit_path):
    # The flow's final netlist lists its ports by name. The subcircuit keeps the RTL's order.
    if sorted(module["ports"]) != sorted(PORTS):
        raise NetlistError("ports %s differ from %s" % (list(module["ports"]), PORTS))
    cells = module["cells"]
    pins = read_kit_pins(kit_path, {c["type"] for c in cells.values()})
    names = net_names(module)

    drivers = {}
    readers = {}
    for port, info in module["ports"].items():
        if info["direction"] == "input":
            drivers.setdefault(info["bits"][0], []).append("port " + port)
    rows = []
    for cname, cell in cells.items():
        ctype = cell["type"]
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        nodes = []
        for pin in pins[ctype]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in conns or len(conns[pin]) == 0:
                raise NetlistError("%s (%s) pin %s is unconnected" % (cname, ctype, pin))
            bit = conns[pin][0]
            if len(conns[pin]) != 1 or isinstance(bit, str):
                raise NetlistError("%s (%s) pin %s is tied to %s" % (cname, ctype, pin, conns[pin]))
            if pin not in dirs:
                raise NetlistError("%s (%s) pin %s has no direction" % (cname, ctype, pin))
            if dirs[pin] == "output":
                drivers.setdefault(bit, []).append(cname)
            else:
                readers.setdefault(bit, []).append(cname)
            nodes.append(names[bit])
        extra = set(conns) - set(pins[ctype])
        if extra:
            raise NetlistError("%s (%s) has pins unknown to the kit: %s" % (cname, ctype, sorted(extra)))
        rows.append((cname, ctype, conns, nodes))

    for bit in set(readers) | {module["ports"][p]["bits"][0] for p in PORTS[3:]}:
        count = len(drivers.get(bit, []))
        if count != 1:
            raise NetlistError("net %s has %d drivers" % (names[bit], count))

    instances = []
    flops = {}
    logic = []
    for cname, ctype, conns, nodes in rows:
        if "Q" in conns:
            qname = names[conns["Q"][0]]
            if qname.startswith("n") and qname[1:].isdigit():
                raise NetlistError("flop %s drives an unnamed net" % cname)
            flops[qname] = ctype
            instances.append(("xreg_" + qname, ctype, nodes))
        else:
            outs = [p for p in conns if cells[cname]["port_directions"][p] == "output"]
            if len(outs) != 1:
                raise NetlistError("%s (%s) has %d outputs" % (cname, ctype, len(outs)))
            logic.append((names[conns[outs[0]][0]], ctype, nodes))
    for out, ctype, nodes in sorted(logic):
        instances.append(("xlogic_%s" % out, ctype, nodes))
    return instances, flops


def write_spice(path, source, instances):
    lines = [
        "* Generated by flarix.seqnet from %s, do not edit" % source,
        ".subckt %s %s vdd vss" % (TOP, " ".join(PORTS)),
    ]
    width = max(len(name) for name, _, _ in instances)
    for name, ctype, nodes in sorted(instances):
        lines.append("%s %s %s" % (name.ljust(width), " ".join(nodes), ctype))
    lines.append(".ends %s" % TOP)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def extracted_name(instance, node):
    """A flop's inner node as signoff names it in the flat extraction: x1/a_1108_47# becomes x1_a_1108_47."""
    return "%s_%s" % (instance, node.rstrip("#"))


def extracted_nets(path):
    """Every net of the extracted flarix_seq subcircuit, lower case."""
    nets, inside = set(), False
    with open(path) as handle:
        for line in handle.read().lower().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt" and len(words) > 1 and words[1] == TOP:
                inside = True
                nets.update(words[2:])
            elif words[0] == ".ends":
                inside = False
            elif inside and words[0][0] in "xmc":
                nets.update(word for word in words[1:] if "=" not in word)
    if not nets:
        raise NetlistError("%s holds no subcircuit %s" % (path, TOP))
    return nets


def write_nodeset(path, source, prefix, flops, gen_prefix=None, boost_prefix=None, extracted=None):
    expected = set(COUNT_BITS) | set(SYNC_BITS) | {HOLD_BIT}
    if set(flops) != expected:
        raise NetlistError("flops %s differ from %s" % (sorted(flops), sorted(expected)))
    lines = [
        "* Generated by flarix.seqnet from %s, do not edit" % source,
        "* Holds the sequencer in state {state} (1 to 6, a .param of the deck) with its reset",
        "* synchroniser released, in the channel that the deck's bw selects. Valid only with clk held low",
        "* and rst_n high.",
    ]
    for qname in list(SYNC_BITS) + [HOLD_BIT] + sorted(COUNT_BITS, key=COUNT_BITS.get):
        ctype = flops[qname]
        if ctype not in FLOP_NODES:
            raise NetlistError("no storage nodes known for flop cell %s" % ctype)
        if qname in SYNC_BITS:
            values = {"q": "{vdd}", "qb": "0", "d": "{vdd}", "db": "0"}
        elif qname == HOLD_BIT:
            values = {"q": "0", "qb": "{vdd}", "d": "{bw > 0.5 ? vdd : 0}", "db": "{bw > 0.5 ? 0 : vdd}"}
        else:
            # The master is transparent with clk low, so it holds the next state's bit.
            now = states_with_bit(COUNT_BITS[qname])
            following = states_with_bit(COUNT_BITS[qname], ahead=1)
            values = {"q": high_in(now), "qb": low_in(now), "d": high_in(following), "db": low_in(following)}
        if qname in SYNC_BITS:
            # The synchroniser's clock is clk or sync2_q, high once released, so its flops see CLK high.
            values.update({"clkb": "0", "clkd": "{vdd}"})
        else:
            values.update({"clkb": "{vdd}", "clkd": "0"})
        for role in ("q", "qb", "d", "db", "clkb", "clkd"):
            for node in FLOP_NODES[ctype][role]:
                if extracted is None:
                    name = "xreg_%s.%s" % (qname, node)
                else:
                    name = extracted_name("xreg_%s" % qname, node)
                    if name not in extracted:
                        raise NetlistError("the extraction has no net %s" % name)
                lines.append(".nodeset v(%s%s)=%s" % (prefix, name, values[role]))
    if gen_prefix is not None:
        lines += phasegen_nodesets(gen_prefix)
    if boost_prefix is not None:
        lines += boost_nodesets(boost_prefix)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def phasegen_nodesets(gen_prefix):
    """Enable nodes of each flarix_phasegen slice, matching the sequencer state."""
    lines = [
        "* Phase generator slices. Its slices form a ring through the phase lines, and Newton's",
        "* first iterations swing around that ring unless these nodes start near their answer.",
    ]
    for k in range(1, 7):
        prev = 6 if k == 1 else k - 1
        inst = "%sxslice%d" % (gen_prefix, k)
        on = "state==%d" % k
        lines.append(".nodeset v(%s.fbi)={state==%d ? vdd : 0}" % (inst, prev))
        lines.append(".nodeset v(%s.fb)={state==%d ? 0 : vdd}" % (inst, prev))
        lines.append(".nodeset v(%s.enb)={%s ? 0 : vdd}" % (inst, on))
        lines.append(".nodeset v(%s.en)={%s ? vdd : 0}" % (inst, on))
        lines.append(".nodeset v(%s.en2b)={%s ? 0 : vdd}" % (inst, on))
        lines.append(".nodeset v(%s.en2p)={%s ? 0 : vdd}" % (inst, on))
    return lines


# Boost nodes with the clock held low, the same in every state: the sampler has let run fall, so the boost
# is off, the keeper holds the rail at vdd, and the comparator, below its target, requests the pump.
BOOST_NODES = {
    "ck": "0", "ckb": "{vdd}", "run": "0", "sm": "0", "runb": "{vdd}", "en": "0", "cmok": "{vdd}", "m1": "0", "bb": "0",
    "lp": "{vdd}", "lq": "0", "lpb": "0", "lqb": "{vdd}", "req": "{vdd}", "reqb": "0",
    "gb": "{vdd}", "g": "0", "na": "0", "nai": "{vdd}", "nb": "{vdd}", "nbi": "0", "pa": "0", "pb": "{vdd}",
    "sa": "{vdd}", "sb": "0", "fa": "{vdd}", "fb": "{vdd}", "ua": "{vdd}", "ub": "{vdd}",
}


def boost_nodesets(boost_prefix):
    """Nodes of the flarix_boost instance, whose latches and pump would otherwise start Newton far off."""
    lines = ["* Boost, held off with the clock stopped."]
    for node, value in BOOST_NODES.items():
        lines.append(".nodeset v(%s%s)=%s" % (boost_prefix, node, value))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.seqnet")
    parser.add_argument("--json", default="build/seq/flarix_seq.json")
    parser.add_argument("--spice", default=None)
    parser.add_argument("--nodeset", default=None)
    parser.add_argument("--prefix", default="xseq.",
                        help="hierarchical path of the flarix_seq instance, ending in a dot")
    parser.add_argument("--phasegen-prefix", default=None,
                        help="hierarchical path of the flarix_phasegen instance driven by it, ending in a dot")
    parser.add_argument("--boost-prefix", default=None,
                        help="hierarchical path of the flarix_boost instance beside it, ending in a dot")
    parser.add_argument("--extracted", default=None,
                        help="the flat extraction of flarix_seq, whose net names the nodeset then uses")
    parser.add_argument("--cells", default=None, help="kit cell SPICE (default under $PDK_ROOT)")
    args = parser.parse_args(argv)

    cells = args.cells
    if cells is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            parser.error("PDK_ROOT is not set and --cells was not given")
        cells = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for name in ("prefix", "phasegen_prefix", "boost_prefix"):
        value = getattr(args, name)
        if value and not value.endswith("."):
            parser.error("--%s must end with a dot" % name.replace("_", "-"))
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        if TOP not in design.get("modules", {}):
            raise NetlistError("%s has no module %s" % (args.json, TOP))
        instances, flops = build(design["modules"][TOP], cells)
        if args.spice:
            write_spice(args.spice, args.json, instances)
        if args.nodeset:
            gen_prefix = None if args.phasegen_prefix is None else args.phasegen_prefix.lower()
            boost_prefix = None if args.boost_prefix is None else args.boost_prefix.lower()
            nets = None if args.extracted is None else extracted_nets(args.extracted)
            write_nodeset(args.nodeset, args.extracted or args.json, args.prefix.lower(), flops, gen_prefix, boost_prefix, nets)
    except (NetlistError, OSError, ValueError) as err:
        # A stale netlist must not outlive a failed run.
        for stale in (args.spice, args.nodeset):
            if stale and os.path.exists(stale):
                os.remove(stale)
        print("seqnet: error: %s" % err, file=sys.stderr)
        return 1
    print("seqnet: %d cells, %d flops -> %s" % (len(instances), len(flops), ", ".join(p for p in (args.spice, args.nodeset) if p)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
