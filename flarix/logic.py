"""Logic bench and reset test of the phase sequencer in Icarus, on the RTL and the routed gate netlist.

failures and reset_unknowns are printed once for each netlist. A missing tool, a failed compile or run,
or a missing or garbled summary ends the bench with a non-zero exit.

    python3 -m flarix.logic [--work DIR] [--netlist rtl gates]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/flarix_seq.sv")
# The routed netlist, clock buffer and hold buffer included
GATES = Path("build/seq/flarix_seq_final.v")
BENCH = Path("benches/flarix_seq_bench.sv")
RESET_TEST = Path("benches/flarix_seq_reset.sv")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# The kit's functional models take UNIT_DELAY on every flop, here 0.3 ns (near a flop's clock-to-output
# delay at tt), so that no flop samples its neighbour's new output at the same edge.
GATE_DEFINES = ("-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.3")

# Summary lines of each bench, and the least value that shows the bench ran
# The register values are the eight counts with the hold flop low and high, in each channel, and the
# changes of bw are one in each clock of each state, each way.
BENCH_SUMMARY = {"checks": 1, "register_values": 32, "illegal_values": 8, "watched_clocks": 2000, "non_neighbour_cycles": 0,
                 "bw_changes": 18, "phases_2mhz": 1000, "phases_1mhz": 500, "short_phases": 0, "failures": 0}
RESET_SUMMARY = {"powerup_unknowns": 1, "reset_samples": 1, "reset_unknowns": 0}


class LogicError(Exception):
    pass


def summary(text, least):
    """The integer on each named summary line, which must appear exactly once as 'name = N'."""
    values = {}
    for name, minimum in least.items():
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
        exact = [line for line in lines if re.fullmatch(rf"{name} = (\d+)", line)]
        if not lines:
            raise LogicError(f"no '{name} =' line in the bench's output")
        if len(lines) != 1 or len(exact) != 1:
            raise LogicError(f"the '{name}' summary is garbled or repeated: {lines}")
        value = int(exact[0].split("=")[1])
        if value < minimum:
            raise LogicError(f"{name} = {value}, below the {minimum} that a complete run gives")
        values[name] = value
    return values


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def sources(netlist):
    if netlist == "rtl":
        return [RTL], []
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models can't be found")
    models = [Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog" / name for name in CELL_MODELS]
    return [GATES, *models], list(GATE_DEFINES)


def run(bench, top, netlist, work, least):
    files, defines = sources(netlist)
    for path in (bench, *files):
        if not path.is_file():
            raise LogicError(f"{path} is missing (run make for the gate netlist)")

    stem = f"{top}_{netlist}"
    image = work / f"{stem}.vvp"
    compile_log = work / f"{stem}.compile.log"
    run_log = work / f"{stem}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", *defines, "-s", top, "-o", str(image), str(bench), *map(str, files)],
                              capture_output=True, text=True)
    compile_log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"{top} on the {netlist} netlist did not compile (exit {compiled.returncode}), see {compile_log}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    run_log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{top} on the {netlist} netlist ended with exit {ran.returncode}, see {run_log}")
    try:
        return summary(ran.stdout, least)
    except LogicError as error:
        raise LogicError(f"{top} on the {netlist} netlist: {error}, see {run_log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    parser.add_argument("--netlist", nargs="+", choices=("rtl", "gates"), default=["rtl", "gates"])
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)

    try:
        results = []
        for netlist in args.netlist:
            bench = run(BENCH, "flarix_seq_bench", netlist, args.work, BENCH_SUMMARY)
            reset = run(RESET_TEST, "flarix_seq_reset", netlist, args.work, RESET_SUMMARY)
            results.append((netlist, bench, reset))
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for netlist, bench, reset in results:
        print(f"{netlist} netlist: {bench['checks']} checks, {bench['failures']} failed, "
              f"{bench['non_neighbour_cycles']} clocks with outputs that are not neighbours, "
              f"{bench['phases_2mhz']} phases with bw low and {bench['phases_1mhz']} with bw high, "
              f"{bench['short_phases']} shorter than their channel's, {bench['bw_changes']} changes of bw, "
              f"{reset['reset_samples']} output samples after reset, {reset['reset_unknowns']} unknown")
    for netlist, bench, reset in results:
        print(f"failures = {bench['failures']}")
        print(f"reset_unknowns = {reset['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
