"""Figures of the macro benches, read from the records that their decks write."""

import argparse
import os
import sys
from pathlib import Path

from flarix import measure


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
        at = {frequency: measure.tone(time, output, frequency, *low) / measure.tone(time, source, frequency, *low)
              for frequency in (arguments.pass_hz, arguments.stop_hz)}
        print(f"dc_gain_db = {measure.db(dc):.4f}")
        print(f"resp_2mhz_db = {measure.db(abs(at[arguments.pass_hz]) / dc):.4f}")
        print(f"rej_10mhz_db = {measure.db(dc / abs(at[arguments.stop_hz])):.4f}")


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
    one = benches.add_parser("cmloop")
    one.add_argument("--codes", type=codes, default="0-15")
    one.add_argument("--states", type=codes, default="1-6", help="held phases; 0 where no clock is held")
    one.add_argument("--stem", default="cmloop", help="records are STEM_codeC_stateS_voltage.txt and _current.txt")
    one = benches.add_parser("gm")
    one.add_argument("--codes", type=codes, default="8,15,0")
    one.add_argument("--tone-hz", type=float, default=1e6)
    one.add_argument("--window", default="2e-6:3e-6")
    arguments = parser.parse_args(argv)
    try:
        {"function": function, "response": response, "cmloop": cmloop, "gm": gm}[arguments.bench](Path(arguments.folder), arguments)
    except (measure.MeasureError, ValueError) as error:
        print(f"Error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
