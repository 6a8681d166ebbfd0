"""Plots for the README from the records of the last signoff run (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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
    axis.set_title("Whole circuit at tt, code 8, extracted core")
    axis.legend(loc="lower left")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "function_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        function_plot()
    except measure.MeasureError as error:
        print(f"plots: {error}; run signoff run signoff/flarix.toml first", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
