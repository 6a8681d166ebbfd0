"""Plots for the README from the records of the last signoff run (make plots)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from datasheet import DatasheetError, values  # noqa: E402
from flarix import measure  # noqa: E402

RUN = Path("build/signoff/flarix/spec")
OUT = Path("doc/plots")


def differential(table, positive, negative):
    return measure.column(table, positive) - measure.column(table, negative)


def function_plot():
    table = measure.read_table(RUN / "function/tt/function.txt")
    time = measure.column(table, "time") * 1e6
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time, differential(table, "v(outp)", "v(outn)") * 1e3, label="output")
    axis.plot(time, differential(table, "v(inp)", "v(inn)") * 1e3 * 10, label="input x 10")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential (mV)")
    axis.set_title("Whole circuit at tt, code 8, extracted core and sequencer")
    axis.legend(loc="lower left")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "function_tt.png")


CORNERS = ("tt", "ss_cold", "ff_hot")


def record(path):
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such record")
    return json.loads(path.read_text())


def by_corner(entries):
    found = {}
    for where, value in entries:
        found.setdefault(where, []).append(value)
    return found


CHANNELS = (
    # name, model record key, pass and stop rows, pass and stop frequencies in MHz
    ("2 MHz channel", None, "response_2mhz", "rejection_10mhz", 2.0, 10.0),
    ("1 MHz channel", "channel_1mhz", "response_1mhz_1mhz", "rejection_5mhz", 1.0, 5.0),
)


def response_plot():
    figure, axes = plt.subplots(2, 2, figsize=(8, 6.5), dpi=100)
    measured = values(RUN.parent)
    for (name, key, pass_row, stop_row, pass_mhz, stop_mhz), (whole, passband_axis) in zip(CHANNELS, axes):
        passband, stopband = by_corner(measured.get(pass_row, [])), by_corner(measured.get(stop_row, []))
        for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
            entry = record(RUN / "model" / corner / "model_record.json")
            response = (entry[key] if key else entry)["model"]["response"]
            points = [(pass_mhz, value) for value in passband.get(corner, [])] + [(stop_mhz, -value) for value in stopband.get(corner, [])]
            for axis in (whole, passband_axis):
                axis.semilogx([point["hz"] / 1e6 for point in response], [point["db"] for point in response], "-", color=colour,
                              label=f"model, {corner}")
                axis.semilogx([hz for hz, _ in points], [db for _, db in points], "o", color=colour, fillstyle="none")
        whole.plot([], [], "ko", fillstyle="none", label="transistors, codes 0 and 15")
        whole.set_ylim(-80, 5)
        whole.set_title(f"{name}, model at code 8 and transistors", fontsize=9)
        whole.legend(loc="lower left", fontsize=7)
        passband_axis.set_xlim(0.09, 1.5 * pass_mhz)
        passband_axis.set_ylim(-2, 1)
        passband_axis.set_title(f"{name}, passband", fontsize=9)
        for axis in (whole, passband_axis):
            axis.set_xlabel("frequency (MHz)")
            axis.set_ylabel("relative to DC (dB)")
            axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "response_corners.png")


def trim_plot():
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.axhspan(19.5, 20.5, color="0.9", label="gain window")
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        trim = record(RUN / "trim" / corner / "trim_record.json")
        probes = sorted((probe["code"], probe["gain_db"]) for probe in trim["probes"])
        axis.plot([code for code, _ in probes], [gain for _, gain in probes], "o-", color=colour, label=f"{corner}, probes")
        axis.plot([trim["code"]], [trim["gain_db"]], "*", color=colour, markersize=14)
    axis.plot([], [], "k*", markersize=10, label="code kept")
    axis.set_xlabel("trim code")
    axis.set_ylabel("DC gain (dB)")
    axis.set_title("Production trim per corner, extracted core and sequencer")
    axis.set_xticks(range(16))
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "trim_corners.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        function_plot()
        response_plot()
        trim_plot()
    except (measure.MeasureError, DatasheetError, KeyError, json.JSONDecodeError) as error:
        print(f"plots: {error}; run signoff run signoff/flarix.toml first", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
