"""Figures of the macro benches, read from the records that their decks write."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from flarix import measure, rail, stress


def differential(table, positive, negative):
    return measure.column(table, positive) - measure.column(table, negative)


def window(text):
    start, stop = (float(part) for part in text.split(":"))
    return start, stop


def function(folder, arguments):
    table = measure.read_table(folder / "function.txt")
    time = measure.column(table, "time")
    start, stop = window(arguments.window)
    output = measure.tone(time, differential(table, "v(outp)", "v(outn)"), arguments.tone_hz, start, stop)
    source = measure.tone(time, differential(table, "v(inp)", "v(inn)"), arguments.tone_hz, start, stop)
    print(f"gain_db = {measure.db(abs(output / source)):.4f}")


def folded_terms(time, output, source, frequency, first, second, kicks):
    """Direct and folded terms, H0 and H1, of a tone that a load switched at the tone's frequency folds onto itself.

    The output phasor of each half is Y = H0 X + H1 conj(X) + K, with X the measured input phasor of that
    half and K the load's own output at that frequency in that half, so two halves with the tone at
    different phases give two equations. The phases must differ by at least 30 degrees for the two to be
    independent.
    """
    inputs = [measure.tone(time, source, frequency, *half) for half in (first, second)]
    outputs = [measure.tone(time, output, frequency, *half) - kick for half, kick in zip((first, second), kicks)]
    if not all(abs(value) > 0 for value in inputs):
        raise measure.MeasureError(f"no {frequency / 1e6:g} MHz tone at the input in one half")
    matrix = numpy.array([[value, value.conjugate()] for value in inputs])
    moved = abs(numpy.linalg.det(matrix)) / (2 * abs(inputs[0]) * abs(inputs[1]))
    if not moved >= 0.5:
        degrees = math.degrees(math.asin(min(moved, 1.0)))
        raise measure.MeasureError(f"the {frequency / 1e6:g} MHz tone moved by {degrees:.1f} degrees between the halves, "
                                   "too little to part the direct term from the folded one")
    direct, folded = numpy.linalg.solve(matrix, numpy.array(outputs))
    return complex(direct), complex(folded), inputs[0]


def response(folder, arguments):
    high, low = window(arguments.high_window), window(arguments.low_window)
    for code in arguments.codes:
        table = measure.read_table(folder / f"response_code{code}.txt")
        time = measure.column(table, "time")
        output = differential(table, "v(outp)", "v(outn)")
        source = differential(table, "v(inp)", "v(inn)")
        output_step = measure.mean(time, output, *high) - measure.mean(time, output, *low)
        source_step = measure.mean(time, source, *high) - measure.mean(time, source, *low)
        dc = output_step / source_step
        if dc <= 0:
            raise measure.MeasureError(f"code {code}: the DC gain reads {dc:g}, not positive")
        passed = measure.tone(time, output, arguments.pass_hz, *low) / measure.tone(time, source, arguments.pass_hz, *low)
        # The ADC's edges kick the output at its own rate in proportion to the output's level. The run of the
        # step alone gives that kick in each half.
        alone = measure.read_table(folder / f"response_code{code}_step.txt")
        alone_time = measure.column(alone, "time")
        alone_source = differential(alone, "v(inp)", "v(inn)")
        for half in (high, low):
            if abs(measure.tone(alone_time, alone_source, arguments.stop_hz, *half)) > 0.01 * abs(measure.tone(time, source, arguments.stop_hz, *half)):
                raise measure.MeasureError(f"code {code}: the run of the step alone carries the {arguments.stop_hz / 1e6:g} MHz tone")
        kicks = [measure.tone(alone_time, differential(alone, "v(outp)", "v(outn)"), arguments.stop_hz, *half) for half in (high, low)]
        direct, folded, first = folded_terms(time, output, source, arguments.stop_hz, high, low, kicks)
        print(f"dc_gain_db = {measure.db(dc):.4f}")
        print(f"resp_2mhz_db = {measure.db(abs(passed) / dc):.4f}")
        # The worst phase adds the two terms in phase.
        print(f"rej_10mhz_db = {measure.db(dc / (abs(direct) + abs(folded))):.4f}")
        # The bench read one phase before the tone moved, that of the first half, in the low half, with the
        # low level's kick in its reading.
        one_phase = (direct * first + folded * first.conjugate() + kicks[1]) / first
        print(f"rej_10mhz_one_phase_db = {measure.db(dc / abs(one_phase)):.4f}")
        print(f"fold_10mhz_db = {measure.db(abs(folded) / abs(direct)):.4f}")
        print(f"kick_10mhz_db = {measure.db(abs(kicks[1]) / abs(measure.mean(time, output, *low))):.4f}")


def period_means(time, values, first_edge, period):
    """Mean over each whole period from first_edge on, and the middle of that period."""
    count = int(math.floor((time[-1] * (1 + 1e-9) - first_edge) / period))
    if first_edge < time[0] or count < 1:
        raise measure.MeasureError(f"the record {time[0]:g} to {time[-1]:g} s holds no whole period from {first_edge:g} s")
    starts = first_edge + period * numpy.arange(count)
    return starts + period / 2, numpy.array([measure.mean(time, values, start, start + period) for start in starts])


def cmstep(folder, arguments):
    table = measure.read_table(folder / "cmstep.txt")
    time = measure.column(table, "time")
    common = (measure.column(table, "v(outp)") + measure.column(table, "v(outn)")) / 2
    # The ADC's edges kick the common mode once a period, so only whole periods of its switching are read.
    middle, level = period_means(time, common, arguments.first_edge, arguments.period)
    before = level[middle + arguments.period / 2 <= arguments.step_at]
    after = middle - arguments.period / 2 >= arguments.step_at
    if not len(before) or numpy.count_nonzero(after) < 4:
        raise measure.MeasureError(f"the record needs a whole period before {arguments.step_at:g} s and four after it")
    middle, level = middle[after], level[after]
    final = level[-1]
    step = final - before[-1]
    expected = arguments.step_mv / 1000
    if not step * expected > 0 or not 0.5 < step / expected < 1.5:
        raise measure.MeasureError(f"the common mode moved by {step * 1000:.2f} mV, not with the {arguments.step_mv:g} mV step")
    outside = numpy.nonzero(abs(level - final) > arguments.band_mv / 1000)[0]
    if len(outside) and outside[-1] >= len(level) - 3:
        raise measure.MeasureError(f"the common mode leaves the {arguments.band_mv:g} mV band in the record's last three periods")
    if len(outside):
        # The band is crossed between the middles of the last period outside it and the next.
        # A decay on one side of the band is interpolated as an exponential, a ringing crossing as a line.
        k = outside[-1]
        band = arguments.band_mv / 1000 * numpy.sign(level[k] - final)
        here, there = (level[k] - final) / band, (level[k + 1] - final) / band
        if there > 0:
            share = math.log(here) / (math.log(here) - math.log(there))
        else:
            share = (here - 1) / (here - there)
        settled = middle[k] + share * (middle[k + 1] - middle[k])
    else:
        # Inside the band from the first whole period on
        settled = middle[0]
    ripple = common[time >= time[-1] - arguments.period]
    print(f"cm_step_settle_ns = {(settled - arguments.step_at) * 1e9:.1f}")
    print(f"cm_step_overshoot_mv = {numpy.max((level - final) * numpy.sign(expected)) * 1000:.3f}")
    print(f"cm_step_mv = {(final - arguments.reference) * 1000:.3f}")
    print(f"cm_ripple_mv = {(numpy.max(ripple) - numpy.min(ripple)) * 1000:.3f}")


def cmloop(folder, arguments):
    worst = None
    for code in arguments.codes:
        for state in arguments.states:
            voltage = measure.read_table(folder / f"{arguments.stem}_code{code}_state{state}_voltage.txt")
            current = measure.read_table(folder / f"{arguments.stem}_code{code}_state{state}_current.txt")
            frequency = measure.column(voltage, "frequency")
            if len(frequency) != len(measure.column(current, "frequency")):
                raise measure.MeasureError(f"code {code}, state {state}: the two injections swept different frequencies")
            # The shunt source pushes 1 A into the load side, so the load takes what the driver does not.
            driver = measure.column(current, "i(vprobe)")
            loop = measure.loop_gain((measure.column(voltage, "v(vcmc_driver)"), measure.column(voltage, "v(vcmc_load)")),
                                     (driver, 1 - driver))
            margin, crossing = measure.phase_margin(frequency, loop)
            print(f"pm_deg = {margin:.3f}")
            print(f"crossover_mhz = {crossing / 1e6:.4f}")
            if worst is None or margin < worst[0]:
                worst = (margin, code, state)
    print(f"note: the smallest margin, {worst[0]:.2f} degrees, is at code {worst[1]}" + f" in phase {worst[2]}" * bool(worst[2]))


def gm(folder, arguments):
    start, stop = window(arguments.window)
    for code in arguments.codes:
        table = measure.read_table(folder / f"gm_tone_code{code}.txt")
        time = measure.column(table, "time")
        # The second copy's outputs are held, so its supply currents are the pair's output current alone.
        current = measure.column(table, "vsn#branch") - measure.column(table, "vsp#branch")
        voltage = differential(table, "v(hp)", "v(hn)")
        harmonics = {name: [abs(measure.tone(time, wave, order * arguments.tone_hz, start, stop)) for order in (1, 3)]
                     for name, wave in (("pair", current), ("h", voltage))}
        suffix = "" if code == 8 else f"_code{code}"
        print(f"hd3_pair{suffix}_dbc = {measure.db(harmonics['pair'][1] / harmonics['pair'][0]):.3f}")
        print(f"hd3_h{suffix}_dbc = {measure.db(harmonics['h'][1] / harmonics['h'][0]):.3f}")
        print(f"vod{suffix}_pp = {2 * harmonics['h'][0]:.5f}")


def print_stress(found, vectors, arguments, label=""):
    worst, body = stress.measure(found, vectors, arguments.switch_cell)
    boost = stress.boosted(found, vectors, arguments.boosted, arguments.vdd)
    print(f"stress_max_v = {worst.value:.4f}")
    print(f"stress_boost_max_v = {boost.value:.4f}")
    print(f"gate_body_max_v = {body.value:.4f}")
    print(f"note: {label}largest thin-oxide stress {worst.value:.3f} V, {worst.pair} of {worst.device} at {worst.time * 1e9:.2f} ns")
    print(f"note: {label}largest stress beside a boosted line above vdd {boost.value:.3f} V, {boost.pair} of {boost.device} at {boost.time * 1e9:.2f} ns")


def stress_figures(folder, arguments):
    """Device stress from the records a deck wrote, for benches that print it beside their own figures."""
    found, _, _ = stress.devices([folder / name for name in arguments.netlist], arguments.cells)
    records = sorted(folder.glob(arguments.raw))
    if not records:
        raise measure.MeasureError(f"no record matches {arguments.raw} in {folder}")
    for record in records:
        print_stress(found, stress.read_raw(record), arguments, f"{record.name}: ")


def on_resistance(vectors, probe, line, start, settle, span):
    """Largest on-resistance of one probe over the phases its line turns on after start.

    Each reading divides the mean voltage across the switch by the mean current through it, from settle to
    settle plus span after the line rises through half its high level, while the line stays above that half.
    """
    time = measure.column(vectors, "time")
    level = stress.voltage(vectors, line)
    current = measure.column(vectors, f"i(v.{probe}.vb)")
    across = stress.voltage(vectors, f"{probe}.b") - stress.voltage(vectors, f"{probe}.a")
    after = time >= start
    if not numpy.any(after):
        raise measure.MeasureError(f"the record ends before {start:g} s")
    half = numpy.max(level[after]) / 2
    up = numpy.nonzero(after[:-1] & (level[:-1] < half) & (level[1:] >= half))[0]
    readings = []
    for k in up:
        rise = time[k] + (half - level[k]) * (time[k + 1] - time[k]) / (level[k + 1] - level[k])
        first, last = rise + settle, rise + settle + span
        if last > time[-1]:
            continue
        down = numpy.nonzero((time[1:] > rise) & (level[:-1] >= half) & (level[1:] < half))[0]
        if len(down) and time[down[0] + 1] < last:
            raise measure.MeasureError(f"{line} falls before {last * 1e9:.2f} ns, within the reading of {probe}")
        amps = measure.mean(time, current, first, last)
        if abs(amps) < 1e-9:
            raise measure.MeasureError(f"{probe} carries no current from {first * 1e9:.2f} ns, its switch is open")
        readings.append(measure.mean(time, across, first, last) / abs(amps))
    if not readings:
        raise measure.MeasureError(f"{line} turns on no whole phase after {start * 1e9:g} ns")
    return max(readings), len(readings)


def gate(folder, arguments):
    vectors = stress.read_raw(folder / arguments.raw)
    netlist = [folder / name for name in arguments.netlist]
    found, _, _ = stress.devices(netlist, arguments.cells)
    subckts, top = stress.parse(netlist)
    if arguments.probe not in subckts or "on" not in subckts[arguments.probe].ports:
        raise measure.MeasureError(f"the deck defines no subcircuit {arguments.probe} with a port on")
    lines = {instance.name: dict(zip(subckts[arguments.probe].ports, instance.nodes))["on"]
             for instance in top.instances if instance.cell == arguments.probe}
    if not lines:
        raise measure.MeasureError(f"no instance of {arguments.probe} in the deck")
    worst = None
    for probe, line in lines.items():
        value, count = on_resistance(vectors, probe, line, arguments.start, arguments.settle, arguments.span)
        if worst is None or value > worst[0]:
            worst = (value, probe, count)
    print(f"ron_max_kohm = {worst[0] / 1e3:.4f}")
    print(f"note: largest on-resistance at {worst[1]}, worst of its {worst[2]} phases, {len(lines)} switches read")
    time = measure.column(vectors, "time")
    rail = stress.voltage(vectors, arguments.rail)
    after = time >= arguments.start
    print(f"rail_min_v = {numpy.min(rail[after]):.4f}")
    print(f"rail_max_v = {numpy.max(rail[after]):.4f}")
    print(f"rail_mean_v = {measure.mean(time, rail, arguments.start, time[-1]):.4f}")
    print_stress(found, vectors, arguments)


def rail_figures(folder, arguments):
    """Enable time, rail-well forward bias, output common mode at the end and rail above vdd, each record printed,
    and the stress with --cells."""
    if arguments.cells and not arguments.boosted:
        raise measure.MeasureError("--cells asks for the stress figures, which need the boosted lines in --boosted")
    records = sorted(folder.glob(arguments.raw))
    if not records:
        raise measure.MeasureError(f"no record matches {arguments.raw} in {folder}")
    netlist = [folder / name for name in arguments.netlist]
    wells = rail.well_devices(netlist, arguments.well_cells, arguments.rail) if "well" in arguments.figures else []
    for record in records:
        vectors = stress.read_raw(record)
        if "enable" in arguments.figures:
            delay, rises = rail.enable_time(vectors, arguments.enable, arguments.vdd)
            print(f"enable_ns = {delay * 1e9:.2f}")
            print(f"enable_rises = {rises}")
        if "well" in arguments.figures:
            worst = rail.well_forward(wells, vectors)
            print(f"well_forward_v = {worst.value:.4f}")
            print(f"note: {record.name}: largest rail-well forward bias {worst.value:.3f} V, {worst.where} at {worst.time * 1e9:.2f} ns")
        if "common" in arguments.figures:
            error = rail.common_end(vectors, *arguments.outputs, period=arguments.period)
            print(f"cm_end_mv = {error * 1e3:.3f}")
            print(f"cm_end_error_mv = {abs(error) * 1e3:.3f}")
        if "above" in arguments.figures:
            worst = rail.rail_above(vectors, arguments.rail, arguments.vdd)
            print(f"rail_above_vdd_v = {worst.value:.4f}")
            print(f"note: {record.name}: rail {worst.value:.3f} V above {arguments.vdd} at {worst.time * 1e9:.2f} ns")
    if arguments.cells:
        stress_figures(folder, arguments)


def codes(text):
    found = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        found += list(range(int(first), int(last or first) + 1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.post")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    benches = parser.add_subparsers(dest="bench", required=True)
    one = benches.add_parser("function")
    one.add_argument("--tone-hz", type=float, default=500e3)
    one.add_argument("--window", default="1e-6:3e-6")
    one = benches.add_parser("response")
    one.add_argument("--codes", type=codes, default="0,15")
    one.add_argument("--pass-hz", type=float, default=2e6)
    one.add_argument("--stop-hz", type=float, default=10e6)
    one.add_argument("--high-window", default="1.0e-6:1.5e-6")
    one.add_argument("--low-window", default="2.5e-6:3.0e-6")
    one = benches.add_parser("cmstep")
    one.add_argument("--step-at", type=float, default=1.51e-6, help="end of the reference's ramp")
    one.add_argument("--step-mv", type=float, default=50.0)
    one.add_argument("--reference", type=float, default=0.9, help="the reference before its step, V")
    one.add_argument("--band-mv", type=float, default=2.5)
    one.add_argument("--first-edge", type=float, default=52e-9, help="an ADC track edge, s")
    one.add_argument("--period", type=float, default=100e-9, help="the ADC's sampling period, s")
    one = benches.add_parser("cmloop")
    one.add_argument("--codes", type=codes, default="0-15")
    one.add_argument("--states", type=codes, default="1-6", help="held phases; 0 where no clock is held")
    one.add_argument("--stem", default="cmloop", help="records are STEM_codeC_stateS_voltage.txt and _current.txt")
    one = benches.add_parser("gm")
    one.add_argument("--codes", type=codes, default="8,15,0")
    one.add_argument("--tone-hz", type=float, default=1e6)
    one.add_argument("--window", default="2e-6:3e-6")
    scope = ["flarix_boost", "flarix_phasegen", "flarix_core_gate"]
    boosted = ["rail"] + [f"ph{k}" for k in range(1, 7)]
    one = benches.add_parser("gate")
    one.add_argument("--raw", default="gate.raw")
    one.add_argument("--netlist", nargs="+", default=["run.sp", "cells.spice"])
    one.add_argument("--cells", nargs="+", default=scope)
    one.add_argument("--switch-cell", default="flarix_core_gate", help="its gate-to-body is printed apart")
    one.add_argument("--probe", default="gate_probe", help="the deck's subcircuit around each switch read")
    one.add_argument("--boosted", nargs="+", default=boosted, help="the rail and the nfet phase lines, as the simulator names them")
    one.add_argument("--vdd", default="vdd")
    one.add_argument("--rail", default="rail")
    one.add_argument("--start", type=float, default=100e-9, help="readings from this time, once the rail is up")
    one.add_argument("--settle", type=float, default=2.5e-9)
    one.add_argument("--span", type=float, default=1e-9)
    one = benches.add_parser("stress")
    one.add_argument("--raw", default="*.raw", help="records, a pattern in the folder")
    one.add_argument("--netlist", nargs="+", default=["run.sp", "cells.spice"])
    one.add_argument("--cells", nargs="+", default=scope)
    one.add_argument("--switch-cell", default="flarix_core_gate", help="its gate-to-body is printed apart")
    one.add_argument("--boosted", nargs="+", default=boosted, help="the rail and the nfet phase lines, as the simulator names them")
    one.add_argument("--vdd", default="vdd")
    one = benches.add_parser("rail")
    one.add_argument("--raw", default="*.raw", help="records, a pattern in the folder")
    one.add_argument("--netlist", nargs="+", default=["run.sp", "cells.spice"])
    one.add_argument("--rail", required=True, help="the rail's node as the simulator names it")
    one.add_argument("--vdd", default="vdd")
    one.add_argument("--enable", default="xdut.xpath.xboost.en", help="the boost's enable as the simulator names it")
    one.add_argument("--figures", nargs="+", choices=["enable", "well", "common", "above"], required=True)
    one.add_argument("--outputs", nargs=2, default=["outp", "outn"], help="the pair whose common mode is read at the record's end")
    one.add_argument("--period", type=float, default=100e-9, help="the ADC's sampling period, over which that common mode is averaged, s")
    one.add_argument("--well-cells", nargs="+", default=["flarix_boost", "flarix_phasegen"])
    one.add_argument("--cells", nargs="+", default=None, help="also print the stress of the thin-oxide devices inside these")
    one.add_argument("--switch-cell", default="flarix_core_gate", help="its gate-to-body is printed apart")
    one.add_argument("--boosted", nargs="+", default=None, help="with --cells: the rail and the nfet phase lines, as the simulator names them")
    arguments = parser.parse_args(argv)
    benches_by_name = {"function": function, "response": response, "cmstep": cmstep, "cmloop": cmloop, "gm": gm, "gate": gate,
                       "stress": stress_figures, "rail": rail_figures}
    try:
        benches_by_name[arguments.bench](Path(arguments.folder), arguments)
    except (measure.MeasureError, stress.StressError, ValueError) as error:
        print(f"Error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
