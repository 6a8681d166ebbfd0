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


def fit(time, values, start, stop, frequencies=(), modulated=(), trend=True, taper=False):
    """Least-squares fit over [start, stop] of a level, a slope if trend, a tone at each of frequencies, and a tone
    whose amplitude also changes linearly in time at each of modulated.

    Each sample weighs its share of the window (trapezoid), times a Hann taper if taper. Returns the level and the
    slope at the middle of the window and the complex amplitude of each tone there, with the phase of a cosine at
    time zero as measure.tone gives it. A window need not hold whole periods, since every term is fitted.
    """
    grid, series = measure._window(time, numpy.asarray(values, dtype=float), start, stop)
    series = series.real
    middle, half = (start + stop) / 2, (stop - start) / 2
    share = numpy.zeros(len(grid))
    steps = numpy.diff(grid)
    share[:-1] += steps / 2
    share[1:] += steps / 2
    if taper:
        share = share * numpy.sin(math.pi * (grid - start) / (stop - start)) ** 2
    u = (grid - middle) / half
    columns = [numpy.ones(len(grid))] + [u] * trend
    for frequency in list(frequencies) + list(modulated):
        phase = 2 * math.pi * frequency * grid
        columns += [numpy.cos(phase), numpy.sin(phase)]
    for frequency in modulated:
        phase = 2 * math.pi * frequency * grid
        columns += [u * numpy.cos(phase), u * numpy.sin(phase)]
    basis = numpy.column_stack(columns)
    root = numpy.sqrt(share)
    if numpy.linalg.matrix_rank(basis * root[:, None]) < basis.shape[1]:
        raise measure.MeasureError(f"the window {start:g} to {stop:g} s cannot part the fitted terms")
    found = numpy.linalg.lstsq(basis * root[:, None], series * root, rcond=None)[0]
    level, slope = found[0], (found[1] / half if trend else 0.0)
    found = found[1 + trend:]
    tones = {}
    for index, frequency in enumerate(list(frequencies) + list(modulated)):
        cosine, sine = found[2 * index], found[2 * index + 1]
        tones[frequency] = complex(cosine, -sine)
    return float(level), float(slope), tones


def function(folder, arguments):
    table = measure.read_table(folder / "function.txt")
    time = measure.column(table, "time")
    start, stop = window(arguments.window)
    # The window holds half a period of the tone, so the tone and a level are fitted together.
    readings = [fit(time, differential(table, *pair), start, stop, [arguments.tone_hz], trend=False)[2][arguments.tone_hz]
                for pair in (("v(outp)", "v(outn)"), ("v(inp)", "v(inn)"))]
    if not abs(readings[1]) > 0:
        raise measure.MeasureError(f"no {arguments.tone_hz / 1e3:g} kHz tone at the input")
    print(f"gain_db = {measure.db(abs(readings[0] / readings[1])):.4f}")


def folded_terms(inputs, outputs, levels):
    """Direct and folded terms, H0 and H1, of a tone that a load switched at the tone's frequency folds onto
    itself, and the load's own output at that frequency per volt of the output's DC level, K.

    The output phasor of each of three stretches is Y = H0 X + H1 conj(X) + K L, with X the measured input phasor
    and L the output's DC level there. The first two stretches hold the tone at two phases at least 30 degrees
    apart, and the third holds it at another level.
    """
    if not all(abs(value) > 0 for value in inputs):
        raise measure.MeasureError("no tone at the input in one stretch")
    moved = abs(inputs[0] * inputs[1].conjugate() - inputs[0].conjugate() * inputs[1]) / (2 * abs(inputs[0]) * abs(inputs[1]))
    if not moved >= 0.5:
        degrees = math.degrees(math.asin(min(moved, 1.0)))
        raise measure.MeasureError(f"the tone moved by {degrees:.1f} degrees between the first two stretches, "
                                   "too little to part the direct term from the folded one")
    if not abs(levels[2] - levels[1]) >= 0.5 * max(abs(levels[2]), abs(levels[1])) > 0:
        raise measure.MeasureError(f"the output level moved from {levels[1]:g} V to {levels[2]:g} V, "
                                   "too little to part the kick from the tone")
    matrix = numpy.array([[value, value.conjugate(), level] for value, level in zip(inputs, levels)])
    direct, folded, kick = numpy.linalg.solve(matrix, numpy.array(outputs))
    return complex(direct), complex(folded), complex(kick)


def megahertz(frequency):
    """A tone's name in a figure, 2e6 as 2mhz."""
    return f"{frequency / 1e6:g}mhz".replace(".", "p")


def response(folder, arguments):
    scale = arguments.scale
    ramp, read, part, gap = (value * scale for value in (arguments.ramp, arguments.read, arguments.stretch, arguments.gap))
    ends = {"corner": arguments.run * scale, "sample": arguments.sample_run * scale}
    # The ADC's edges put its own period's harmonics into the output in proportion to the output's level, and
    # its sampling mixes the 2 MHz tone up beside each of them.
    harmonics = [order * arguments.adc_hz for order in range(1, 5)]
    mixed = [order * arguments.adc_hz + side * arguments.pass_hz for order in range(1, 4) for side in (-1, 1)]
    if arguments.stop_hz not in harmonics:
        raise measure.MeasureError(f"the {arguments.stop_hz / 1e6:g} MHz tone is no harmonic of the ADC's rate read here")
    for code in arguments.codes:
        table = measure.read_table(folder / f"{arguments.stem}_code{code}.txt")
        time = measure.column(table, "time")
        output = differential(table, "v(outp)", "v(outn)")
        source = differential(table, "v(inp)", "v(inn)")
        kind = [name for name, end in ends.items() if abs(time[-1] - end) <= 1e-3 * end]
        if len(kind) != 1:
            raise measure.MeasureError(f"code {code}: the record ends at {time[-1]:g} s, neither a corner run's "
                                       f"{ends['corner']:g} s nor a mismatch sample's {ends['sample']:g} s")
        # The ramp's last stretch gives the DC gain from the slopes and the 2 MHz response.
        last = (time[-1] - read, time[-1])
        fitted = [fit(time, wave, *last, [arguments.pass_hz] + mixed, harmonics) for wave in (output, source)]
        if not fitted[1][1] > 0:
            raise measure.MeasureError(f"code {code}: the input does not ramp up in the last {read * 1e9:g} ns")
        dc = fitted[0][1] / fitted[1][1]
        if dc <= 0:
            raise measure.MeasureError(f"code {code}: the DC gain reads {dc:g}, not positive")
        passed = fitted[0][2][arguments.pass_hz] / fitted[1][2][arguments.pass_hz]
        print(f"dc_gain_db = {measure.db(dc):.4f}")
        print(f"resp_{megahertz(arguments.pass_hz)}_db = {measure.db(abs(passed) / dc):.4f}")
        if kind[0] == "sample":
            continue
        # Two stretches at zero level before the ramp hold the 10 MHz tone alone at its two phases.
        ramp_start = time[-1] - ramp
        stretches = [(ramp_start - 2 * part - gap, ramp_start - part - gap), (ramp_start - part, ramp_start)]
        before = [[fit(time, wave, *stretch, harmonics, taper=True) for wave in (output, source)]
                  for stretch in stretches]
        inputs = [pair[1][2][arguments.stop_hz] for pair in before] + [fitted[1][2][arguments.stop_hz]]
        outputs = [pair[0][2][arguments.stop_hz] for pair in before] + [fitted[0][2][arguments.stop_hz]]
        levels = [pair[0][0] for pair in before] + [fitted[0][0]]
        try:
            direct, folded, kick = folded_terms(inputs, outputs, levels)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"code {code}: {error}") from None
        # The worst phase adds the two terms in phase.
        stop = megahertz(arguments.stop_hz)
        print(f"rej_{stop}_db = {measure.db(dc / (abs(direct) + abs(folded))):.4f}")
        # The phase of the first stretch alone, with the kick taken out
        one_phase = direct + folded * inputs[0].conjugate() / inputs[0]
        print(f"rej_{stop}_one_phase_db = {measure.db(dc / abs(one_phase)):.4f}")
        print(f"fold_{stop}_db = {measure.db(abs(folded) / abs(direct)):.4f}")
        # Read on the ramp, K also holds the part of the ADC's kick that follows the slope, so it serves only the
        # small correction at the stretches' level near zero.
        print(f"kick_{stop}_db = {measure.db(abs(kick)):.4f}")
        print(f"zero_level_mv = {max(abs(level) for level in levels[:2]) * 1000:.3f}")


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


def modechange(folder, arguments):
    """The output common mode through a change of bw, averaged over each ADC period, against the reference."""
    table = measure.read_table(folder / "modechange.txt")
    time = measure.column(table, "time")
    common = (measure.column(table, "v(outp)") + measure.column(table, "v(outn)")) / 2
    channel = measure.column(table, "v(bw)")
    hold = measure.column(table, "v(hold)")
    supply = measure.column(table, "v(vdd)")
    if not numpy.min(supply) > 0.5:
        raise measure.MeasureError(f"vdd falls to {numpy.min(supply):g} V in the record")
    vdd = float(numpy.mean(supply))
    changes = sorted(arguments.changes)
    ends = changes[1:] + [time[-1]]
    # The level of bw after each change, which alternates
    levels = [arguments.first_bw, 1 - arguments.first_bw] * len(changes)
    worst = {}
    for index, (change, end) in enumerate(zip(changes, ends)):
        high = levels[index]
        period = arguments.period * (1 + high)
        before = measure.mean(time, channel, change - 20e-9, change - 2e-9)
        after = measure.mean(time, channel, change + 2e-9, min(change + 20e-9, end))
        if not (abs(before - (1 - high) * vdd) < 0.1 * vdd and abs(after - high * vdd) < 0.1 * vdd):
            raise measure.MeasureError(f"bw reads {before:.3f} V before {change * 1e9:g} ns and {after:.3f} V after it, "
                                       f"not the change to {'high' if high else 'low'}")
        count = int(math.floor((end * (1 + 1e-9) - change) / period))
        if count < 2:
            raise measure.MeasureError(f"the record holds fewer than two of the ADC's {period * 1e9:g} ns periods after {change * 1e9:g} ns")
        # The ADC's hold must rise once a period at the new rate.
        rises = numpy.nonzero((hold[1:] > vdd / 2) & (hold[:-1] <= vdd / 2))[0]
        rise_times = time[rises][(time[rises] >= change - 1e-9) & (time[rises] < change + count * period - 1e-9)]
        if len(rise_times) != count:
            raise measure.MeasureError(f"the ADC's hold rises {len(rise_times)} times in the {count} periods of {period * 1e9:g} ns "
                                       f"after {change * 1e9:g} ns")
        _, means = period_means(time, common, change, period)
        means = means[:count]
        name = "up" if high else "down"
        worst[name] = numpy.max(numpy.abs(means - arguments.reference))
        print(f"cm_{name}_error_mv = {worst[name] * 1000:.3f}")
        print(f"cm_{name}_final_mv = {(means[-1] - arguments.reference) * 1000:.3f}")
    first = changes[0]
    period = arguments.period * (2 - levels[0])
    _, means = period_means(time, common, first - period, period)
    print(f"cm_before_mv = {(means[0] - arguments.reference) * 1000:.3f}")
    print(f"cm_error_mv = {max(worst.values()) * 1000:.3f}")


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
            print(f"pm{arguments.suffix}_deg = {margin:.3f}")
            print(f"crossover{arguments.suffix}_mhz = {crossing / 1e6:.4f}")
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
    one.add_argument("--window", default="0.5e-6:1.5e-6")
    one = benches.add_parser("response")
    one.add_argument("--codes", type=codes, default="0,15")
    one.add_argument("--pass-hz", type=float, default=2e6)
    one.add_argument("--stop-hz", type=float, default=10e6)
    one.add_argument("--adc-hz", type=float, default=10e6, help="the ADC's sampling rate")
    one.add_argument("--run", type=float, default=2.6e-6, help="length of a corner run, s")
    one.add_argument("--sample-run", type=float, default=1.5e-6, help="length of a mismatch sample's run, s")
    one.add_argument("--ramp", type=float, default=1.5e-6, help="the level's ramp, which ends each run, s")
    one.add_argument("--read", type=float, default=0.5e-6, help="the ramp's last stretch, read for DC and 2 MHz, s")
    one.add_argument("--stretch", type=float, default=0.3e-6, help="each of the two stretches at zero level before the ramp, s")
    one.add_argument("--gap", type=float, default=0.2e-6, help="from the 10 MHz tone's move to the second stretch, s")
    one.add_argument("--scale", type=float, default=1.0, help="factor on every time above")
    one.add_argument("--stem", default="response", help="records are STEM_codeC.txt")
    one = benches.add_parser("cmstep")
    one.add_argument("--step-at", type=float, default=0.81e-6, help="end of the reference's ramp")
    one.add_argument("--step-mv", type=float, default=50.0)
    one.add_argument("--reference", type=float, default=0.9, help="the reference before its step, V")
    one.add_argument("--band-mv", type=float, default=2.5)
    one.add_argument("--first-edge", type=float, default=52e-9, help="an ADC track edge, s")
    one.add_argument("--period", type=float, default=100e-9, help="the ADC's sampling period, s")
    one = benches.add_parser("modechange")
    one.add_argument("--changes", type=lambda text: [float(part) for part in text.split(",")], default="552e-9,1752e-9",
                     help="times at which bw changes, each at the start of an ADC hold, s")
    one.add_argument("--first-bw", type=int, choices=[0, 1], default=1, help="the level bw takes at the first change")
    one.add_argument("--period", type=float, default=100e-9, help="the ADC's period with bw low, s, twice that with bw high")
    one.add_argument("--reference", type=float, default=0.9, help="the reference, V")
    one = benches.add_parser("cmloop")
    one.add_argument("--codes", type=codes, default="0-15")
    one.add_argument("--states", type=codes, default="1-6", help="held phases; 0 where no clock is held")
    one.add_argument("--stem", default="cmloop", help="records are STEM_codeC_stateS_voltage.txt and _current.txt")
    one.add_argument("--suffix", default="", help="added to each figure's name, as in pm_1mhz_deg")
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
    benches_by_name = {"function": function, "response": response, "cmstep": cmstep, "modechange": modechange, "cmloop": cmloop, "gm": gm, "gate": gate,
                       "stress": stress_figures, "rail": rail_figures}
    try:
        benches_by_name[arguments.bench](Path(arguments.folder), arguments)
    except (measure.MeasureError, stress.StressError, ValueError) as error:
        print(f"Error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
