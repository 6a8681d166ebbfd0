"""Results table of the datasheet, written from the records of one signoff run (make datasheet)."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

CONFIGURATIONS = ("flarix", "flarix_core", "flarix_seq")
CORNERS = ("tt", "ss_cold", "ff_hot")

# Netlist behind each bench's figures
WHOLE = "extracted core and sequencer"
SOURCE = {
    "function": WHOLE, "trim": WHOLE, "response": WHOLE, "cmloop": WHOLE, "powerup": WHOLE, "enable": WHOLE,
    "cmstep": WHOLE, "response_1mhz": WHOLE, "cmloop_1mhz": WHOLE, "powerup_1mhz": WHOLE,
    "modechange": WHOLE, "trim_1mhz": WHOLE, "trim_powerup": WHOLE, "core": "extracted core", "model": "model", "bias": "schematic", "noise": "schematic",
    "gm": "schematic", "cmfb": "schematic", "phasegen": "schematic, extracted sequencer", "gate": "schematic, extracted sequencer",
    "railramp": "schematic, extracted sequencer", "trip": "schematic", "adc_switch": "schematic", "unitnets": "extraction",
    "sequence": "extracted sequencer", "logic": "RTL in Icarus", "flow": "routed layout",
}

# Trim codes behind each row; None marks a row read at the code the trim found
CODES = {
    "function_typical": "8", "function_corners": "8", "supply_current": "8", "output_offset": "8",
    "gain": None, "hd3": None, "gain_mismatch": None, "trim_powerup_gain": None,
    "response_2mhz": "0, 15", "rejection_10mhz": "0, 15", "response_2mhz_mismatch": "0, 15",
    "cm_phase_margin": "0 to 15", "cm_startup": "0, 15", "powerup_stress": "0, 15", "powerup_stress_boost": "0, 15",
    "rail_well_forward": "0, 15", "boost_enable": "0, 15", "boost_enable_mismatch": "8", "cm_end_mismatch": "8", "cm_step_settling": "8",
    "input_noise": "8", "model_agreement": "8", "model_im3": "8", "core_response_2mhz": "8",
    "gm_code0": "0", "gm_code8": "8", "gm_code15": "15", "gm_largest_step": "0 to 15", "trim_span_low": "0, 9",
    "trim_span_high": "9, 15", "gm_pair_hd3": "8", "gm_headroom": "8", "cmfb_alone_margin": "0, 15",
    "gain_1mhz": None, "hd3_1mhz": None, "response_1mhz_1mhz": "0, 15", "rejection_5mhz": "0, 15",
    "supply_current_1mhz": "0, 15", "cmloop_1mhz_phase_margin": "0 to 15", "powerup_1mhz_cm": "0, 15",
    "boost_enable_1mhz": "0, 15", "modechange_cm": "8", "gm_largest_step_1mhz": "0 to 15",
    "trim_span_low_1mhz": "0, 9", "trim_span_high_1mhz": "9, 15", "loss_at_h": "8", "loss_at_h_1mhz": "8",
    "cmfb_alone_margin_1mhz": "0, 15",
}

# The trim bench whose records give a trimmed row's code, the 2 MHz channel's unless named here
TRIM_BENCH = {"gain_1mhz": "trim_1mhz", "hd3_1mhz": "trim_1mhz", "trim_powerup_gain": "trim_powerup"}


class DatasheetError(Exception):
    pass


def number(value):
    return f"{value:#.4g}".rstrip(".") if abs(value) < 1e4 else f"{value:,.0f}"


def span(values):
    """The values of one cell, lowest first."""
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"reported{unit and ' in' + unit}"


def rows(configuration):
    """The [[spec]] rows of a configuration and of the files it includes, in their order."""
    found, path = [], Path(configuration)
    while path:
        if not path.is_file():
            raise DatasheetError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        found = data.get("spec", []) + found
        path = Path(data["include"]) if "include" in data else None
    return found


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff run first")
    table = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header is not row, where, value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} has the value {line['value']!r}") from None
            table.setdefault(line["row"], []).append((line["where"], value))
    return table


def verdicts(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such report")
    report = json.loads(path.read_text())
    words = {"pass": "met", "fail": "missed"}
    return {item["name"]: words.get(item["status"], item["status"]) + (", pending" if item.get("pending") else "")
            for item in report["checks"]["spec"]["items"]}


def trim_codes(folder, bench="trim"):
    """Code found by one trim bench at each corner and sample, keyed as values.csv names the place."""
    codes = {}
    for record in sorted((folder / "spec" / bench).glob("*/trim_record.json")):
        place = record.parent.name.replace("_sample_", " sample ")
        codes[place] = json.loads(record.read_text())["code"]
    return codes


def cell(row, entries, corner, codes):
    here = [(where, value) for where, value in entries if where == corner or where.startswith((f"{corner} ", f"{corner},"))]
    if not here:
        return ""
    text = span([value for _, value in here])
    if CODES.get(row["name"], "") is None:
        found = sorted({codes[where] for where, _ in here if where in codes})
        if not found:
            raise DatasheetError(f"{row['name']} at {corner}: no trim record gives its code")
        text += f", code {', '.join(map(str, found))}"
    samples = sum(" sample " in where or "sigma" in where for where, _ in here)
    if samples:
        text += f" ({samples} samples)" if samples > 1 else " (sigma of the samples)"
    return text


def table(run, folders, configurations):
    lines = [
        ".. Generated by doc/datasheet.py from the records of the run named below. Do not edit.",
        "",
        f"The figures come from {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 12 14 14 14 12 8 10",
        "",
        "   * - Row",
        "     - Limit",
        *[f"     - {corner}" for corner in CORNERS],
        "     - Netlist",
        "     - Codes",
        "     - Status",
    ]
    for folder, configuration in zip(folders, configurations):
        measured, status = values(folder), verdicts(folder)
        codes = {bench: trim_codes(folder, bench) for bench in {"trim", *TRIM_BENCH.values()}}
        for row in rows(configuration):
            bench = row["figure"].split(".")[0]
            entries = measured.get(row["name"], [])
            codes_text = CODES.get(row["name"], "none")
            lines += [
                f"   * - {row['name']}{' (stretch)' if row.get('stretch') else ''}",
                f"     - {limit(row)}",
                *[f"     - {cell(row, entries, corner, codes[TRIM_BENCH.get(row['name'], 'trim')])}" for corner in CORNERS],
                f"     - {SOURCE.get(bench, 'schematic')}",
                f"     - {codes_text if codes_text is not None else 'trimmed'}",
                f"     - {'stretch, printed' if row.get('stretch') else status.get(row['name'], 'not run')}",
            ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("--run", required=True, help="the run that made the records, as the datasheet names it")
    parser.add_argument("--out", default="doc/datasheet_results.rst")
    arguments = parser.parse_args(argv)
    folders = [Path("build/signoff") / name for name in CONFIGURATIONS]
    configurations = [Path("signoff") / f"{name}.toml" for name in CONFIGURATIONS]
    try:
        text = table(arguments.run, folders, configurations)
    except (DatasheetError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
