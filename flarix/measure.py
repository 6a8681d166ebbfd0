"""Figures computed from ngspice data: tones over coherent windows, window means and loop phase margin."""

import math
from pathlib import Path

import numpy


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a file written by wrdata with wr_vecnames and wr_singlescale set.

    A complex vector comes as two columns under the same name, which are joined back into one complex column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too few to hold a header and data")
    names, rows = lines[0], lines[1:]
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: a data line is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] < len(names) or not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: ragged or non-finite data")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    table, column = {}, 0
    while column < len(names):
        name = names[column]
        if name in table:
            raise MeasureError(f"{path}: the column {name} stands twice apart")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} among {', '.join(table)}")
    return table[name]


def _window(time, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated in."""
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards in the record")
    inside = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, values.real) + 1j * numpy.interp([start, stop], time, numpy.imag(values))
    grid = numpy.concatenate(([start], time[inside], [stop]))
    series = numpy.concatenate(([ends[0]], values[inside], [ends[1]]))
    if len(grid) < 16:
        raise MeasureError(f"only {len(grid)} samples in the window {start:g} to {stop:g} s")
    return grid, series


def mean(time, values, start, stop):
    grid, series = _window(time, numpy.asarray(values, dtype=complex), start, stop)
    return float(numpy.trapezoid(series, grid).real / (stop - start))


def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of the tone at frequency, over a window of whole periods.

    The phase is that of a cosine at time zero, so a sine gives -90 degrees.
    """
    periods = (stop - start) * frequency
    if frequency <= 0 or abs(periods - round(periods)) > 1e-6 * max(1, periods) or round(periods) < 1:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    grid, series = _window(time, numpy.asarray(values, dtype=complex), start, stop)
    kernel = numpy.exp(-2j * math.pi * frequency * grid)
    return complex(2 * numpy.trapezoid(series * kernel, grid) / (stop - start))


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"the ratio {ratio:g} has no decibel value")
    return 20 * math.log10(ratio)


def loop_gain(voltage_run, current_run):
    """Loop gain by Middlebrook's double injection.

    voltage_run holds (v_driver, v_load) with the series source injecting, current_run (i_driver, i_load) with the
    shunt source injecting. Tv = -v_driver / v_load and Ti = i_driver / i_load, where both currents flow away from
    the injection point, into the driver's output and into the load's input.
    """
    v_driver, v_load = (numpy.asarray(part, dtype=complex) for part in voltage_run)
    i_driver, i_load = (numpy.asarray(part, dtype=complex) for part in current_run)
    if numpy.any(v_load == 0) or numpy.any(i_load == 0):
        raise MeasureError("a load-side response is exactly zero, so the loop is not closed through the probe")
    voltage_gain, current_gain = -v_driver / v_load, i_driver / i_load
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |T| through 1, and that crossover frequency.

    The phase is unwrapped from the lowest frequency, where a negative feedback loop has T near a positive real.
    """
    frequency, gain = numpy.asarray(frequency, dtype=float), numpy.asarray(gain, dtype=complex)
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the frequency sweep is empty or not increasing")
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one already")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, so the loop is not negative feedback")
    below = numpy.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError(f"the loop gain never falls to one below {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossing = math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))
    phase_there = phase[lower] + share * (phase[upper] - phase[lower])
    return 180 + phase_there, crossing
