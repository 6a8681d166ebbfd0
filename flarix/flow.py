"""Stock OpenROAD flow of the phase sequencer, with its violations and the slack at each of its corners.

Each corner is timed on the final database with its Liberty alone loaded. A failed step, a missing report
or an unread line ends the bench with a non-zero exit.

    python3 -m flarix.flow [--work build/flow]
    python3 -m flarix.flow --layout FINAL_GDS OUT    the routed block's GDS for extraction
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
STA = Path("flow/sta.tcl")
CORNERS = ("slow", "fast")
TARGETS = ("finish", "drc")
STA_FIELDS = ("setup_ns", "hold_ns", "endpoints", "max_slew", "max_capacitance", "antenna_nets")


class FlowError(Exception):
    pass


def route_violations(log_text, report_text):
    """Routing DRC violations, from the router's last count and its final report, whichever is larger."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed routing log gives no final violation count")
    listed = len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))
    return max(int(counts[-1]), listed)


def klayout_violations(lyrdb_text):
    """Items in the KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report can't be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowError("the KLayout DRC report has no categories or items section")
    return len(items.findall("item"))


def sta_figures(text):
    """The figures that flow/sta.tcl prints for one corner, each exactly once."""
    figures = {}
    for field in STA_FIELDS:
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"flow_sta {field}")]
        if len(lines) != 1:
            raise FlowError(f"'flow_sta {field}' appears {len(lines)} times in the timing run")
        match = re.fullmatch(rf"flow_sta {field} (-?\d+(\.\d+)?)", lines[0])
        if not match:
            raise FlowError(f"the timing line '{lines[0]}' can't be read")
        figures[field] = float(match.group(1))
    if figures["endpoints"] < 1:
        raise FlowError("the timing run found no endpoint")
    for field in ("setup_ns", "hold_ns"):
        if abs(figures[field]) > 1e3:
            raise FlowError(f"the {field} of {figures[field]:g} is no path's slack, so nothing was timed")
    return figures


def worst_slack(figures):
    return min(figures["setup_ns"], figures["hold_ns"])


def tool(name):
    if shutil.which(name) is None:
        raise FlowError(f"{name} is not on the PATH")


def variables(make, names):
    """Values of the flow's own variables for this design, as its Makefile sets them."""
    ran = subprocess.run([*make, *[f"print-{name}" for name in names]], capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", ran.stdout, flags=re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if ran.returncode != 0 or missing:
        raise FlowError(f"the flow's Makefile does not give {missing or names} (exit {ran.returncode}): {ran.stderr[-500:]}")
    return {name: values[name].strip() for name in names}


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# Metal layers of sky130 (li1, met1 to met5) as GDS layer numbers, and the pin and drawing purposes
METALS = (67, 68, 69, 70, 71, 72)
PIN, DRAWING = 16, 20


def block_layout(source, target):
    """The routed block's GDS with each pin shape also drawn in its metal.

    The flow's stream-out writes a port's pin shape in the pin purpose alone, so where its label sits beyond
    the routed wire, Magic finds the label on no metal and the port on no net.
    """
    try:
        import klayout.db as db
    except ImportError:
        raise FlowError("the klayout Python module is not installed") from None
    if not Path(source).is_file():
        raise FlowError(f"{source} is missing")
    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FlowError(f"{source} has {len(tops)} top cells, not one")
    top = tops[0]
    copied = 0
    for metal in METALS:
        pins = layout.find_layer(metal, PIN)
        if pins is None:
            continue
        drawn = layout.layer(metal, DRAWING)
        for shape in top.shapes(pins).each():
            top.shapes(drawn).insert(shape.polygon)
            copied += 1
    labels = sum(1 for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text())
    if not copied or not labels:
        raise FlowError(f"{source} has {copied} pin shapes and {labels} labels in its top cell")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return top.name, copied


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=Path("build/flow"))
    parser.add_argument("--layout", nargs=2, type=Path, metavar=("FINAL_GDS", "OUT"),
                        help="only write the block's GDS for extraction from the flow's final GDS")
    args = parser.parse_args(argv)
    if args.layout:
        try:
            name, copied = block_layout(*args.layout)
        except FlowError as error:
            print(f"flow: error: {error}", file=sys.stderr)
            return 1
        print(f"flow: {name} with {copied} pin shapes drawn in metal -> {args.layout[1]}")
        return 0
    root = Path.cwd().resolve()
    work = (root / args.work).resolve()

    try:
        for name in ("make", "yosys", "openroad", "klayout"):
            tool(name)
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
        if not os.environ.get("PDK_ROOT"):
            raise FlowError("PDK_ROOT is not set")

        # The flow runs from the work folder, so that nothing lands in $FLOW_HOME.
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={root / CONFIG}",
                f"FLARIX_ROOT={root}", f"WORK_HOME={work}"]
        start = time.monotonic()
        with open(work / "flow.log", "w") as log:
            for target in TARGETS:
                ran = subprocess.run([*make, target], cwd=work, stdout=log, stderr=subprocess.STDOUT)
                if ran.returncode != 0:
                    raise FlowError(f"make {target} in the stock flow ended with exit {ran.returncode}, see {work / 'flow.log'}")
        flow_seconds = time.monotonic() - start

        places = variables([*make, "-s"], ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        results, reports, logs = (Path(places[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
        routing = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        klayout = klayout_violations(read(reports / "6_drc.lyrdb"))

        timing = {}
        for corner in CORNERS:
            liberty = places[f"{corner.upper()}_LIB_FILES"].split()
            if len(liberty) != 1:
                raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files where the timing run reads one")
            environment = os.environ | {"FLOW_CORNER": corner, "FLOW_LIBERTY": liberty[0], "FLOW_ODB": str(results / "6_final.odb"),
                                        "FLOW_SDC": str(root / SDC), "FLOW_SPEF": str(results / "6_final.spef")}
            for name in ("FLOW_ODB", "FLOW_SPEF"):
                read(Path(environment[name]))
            ran = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(root / STA)],
                                 cwd=work, env=environment, capture_output=True, text=True)
            (work / f"sta_{corner}.log").write_text(ran.stdout + ran.stderr)
            if ran.returncode != 0:
                raise FlowError(f"the timing run at the {corner} corner ended with exit {ran.returncode}, see {work / f'sta_{corner}.log'}")
            timing[corner] = sta_figures(ran.stdout)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    drv = sum(timing[corner]["max_slew"] + timing[corner]["max_capacitance"] for corner in CORNERS)
    antenna = int(max(timing[corner]["antenna_nets"] for corner in CORNERS))
    violations = routing + antenna + klayout + int(drv)
    print(f"routing DRC {routing}, antenna {antenna}, KLayout DRC {klayout}, slew and capacitance {int(drv)}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {timing[corner]['setup_ns']:.4f}")
        print(f"hold_{corner}_ns = {timing[corner]['hold_ns']:.4f}")
    print(f"flow_minutes = {flow_seconds / 60:.2f}")
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(timing[corner]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
