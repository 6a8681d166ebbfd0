import math

import numpy
import pytest

from flarix import measure


def uneven_time(stop, count=4000, seed=7):
    steps = numpy.random.default_rng(seed).uniform(0.5, 1.5, count)
    return numpy.concatenate(([0.0], numpy.cumsum(steps) / steps.sum() * stop))


def test_tone_amplitude_and_phase_of_a_known_sine():
    time = uneven_time(3e-6)
    wave = 0.25 * numpy.sin(2 * math.pi * 1e6 * time) + 0.03 * numpy.cos(2 * math.pi * 3e6 * time) + 0.5
    first = measure.tone(time, wave, 1e6, 1e-6, 2e-6)
    third = measure.tone(time, wave, 3e6, 1e-6, 2e-6)
    assert abs(first) == pytest.approx(0.25, rel=2e-3)
    assert math.degrees(numpy.angle(first)) == pytest.approx(-90, abs=0.5)
    assert abs(third) == pytest.approx(0.03, rel=5e-3)
    assert measure.db(abs(third) / abs(first)) == pytest.approx(20 * math.log10(0.12), abs=0.05)


def test_tone_of_an_inverted_sine_has_the_opposite_phase():
    time = uneven_time(2e-6)
    plain = measure.tone(time, numpy.sin(2 * math.pi * 2e6 * time), 2e6, 1e-6, 1.5e-6)
    inverted = measure.tone(time, -numpy.sin(2 * math.pi * 2e6 * time), 2e6, 1e-6, 1.5e-6)
    assert (inverted / plain).real == pytest.approx(-1, abs=1e-3)


def test_tone_needs_whole_periods():
    time = uneven_time(3e-6)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.tone(time, numpy.sin(2 * math.pi * 1e6 * time), 1e6, 1e-6, 2.5e-6 - 0.1e-6)


def test_window_outside_the_record_fails():
    time = uneven_time(1e-6)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.tone(time, time, 1e6, 0.5e-6, 1.5e-6)


def test_mean_of_a_level_and_a_ramp():
    time = uneven_time(2e-6)
    assert measure.mean(time, 0.9 + 0 * time, 0.2e-6, 1.7e-6) == pytest.approx(0.9)
    assert measure.mean(time, time * 1e6, 1e-6, 2e-6) == pytest.approx(1.5, rel=1e-4)


def test_db_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.db(0.0)


def test_read_table_real_and_complex(tmp_path):
    real = tmp_path / "real.txt"
    real.write_text("time v(a) v(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 2 3\n")
    table = measure.read_table(real)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][2] == 3
    complex_file = tmp_path / "ac.txt"
    complex_file.write_text("frequency v(x) v(x) i(vp) i(vp)\n1e3 1 -2 0.5 0.25\n1e4 3 4 0 -1\n1e5 0 1 1 1\n")
    table = measure.read_table(complex_file)
    assert table["v(x)"][1] == 3 + 4j
    assert table["i(vp)"][0] == 0.5 + 0.25j


def test_read_table_garbled_and_missing_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 1.x5\n2e-9 2\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n")
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.read_table(short)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a) v(b)\n0 1\n1e-9 1\n2e-9 2\n")
    with pytest.raises(measure.MeasureError, match="ragged"):
        measure.read_table(ragged)
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column({"time": numpy.zeros(3)}, "v(outp)")


def loop_runs(gain, output_impedance, load_impedance):
    """Both injections into a loop of open-circuit gain -gain from the load's input to the driver's output."""
    # Series source of 1 V between driver output y and load input x.
    current_into_load = 1 / (load_impedance + output_impedance + gain * load_impedance)
    v_load = current_into_load * load_impedance
    v_driver = v_load - 1
    # Shunt current of 1 A into the joined node.
    node = 1 / (1 / load_impedance + (1 + gain) / output_impedance)
    i_load = node / load_impedance
    i_driver = node * (1 + gain) / output_impedance
    return (v_driver, v_load), (i_driver, i_load)


def test_loop_gain_of_a_known_loop():
    frequency = numpy.logspace(3, 9, 61)
    s = 2j * math.pi * frequency
    gain = 300 / (1 + s / (2 * math.pi * 1e5))
    output_impedance = 20e3 + 0 * s
    load_impedance = 1 / (s * 1e-12) + 5e3
    voltage_run, current_run = loop_runs(gain, output_impedance, load_impedance)
    expected = gain * load_impedance / (load_impedance + output_impedance)
    assert numpy.allclose(measure.loop_gain(voltage_run, current_run), expected, rtol=1e-9)
    # The voltage injection alone reads the loop wrongly where the impedances compare.
    voltage_only = -voltage_run[0] / voltage_run[1]
    assert not numpy.allclose(voltage_only, expected, rtol=0.05)


def two_pole_loop(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = numpy.logspace(2, 10, 801)
    loop = two_pole_loop(frequency, 1000, 1e4, 2e7)
    margin, crossing = measure.phase_margin(frequency, loop)
    # Exact: |T| = 1 where the two poles give this crossing, found by bisection on the formula.
    low, high = 1e5, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole_loop(middle, 1000, 1e4, 2e7)) > 1 else (low, middle)
    exact = 180 - math.degrees(math.atan(low / 1e4) + math.atan(low / 2e7))
    assert crossing == pytest.approx(low, rel=2e-3)
    assert margin == pytest.approx(exact, abs=0.3)


def test_phase_margin_tells_two_loops_apart_in_either_order():
    frequency = numpy.logspace(2, 10, 801)
    wide = measure.phase_margin(frequency, two_pole_loop(frequency, 1000, 1e4, 2e8))[0]
    narrow = measure.phase_margin(frequency, two_pole_loop(frequency, 1000, 1e4, 5e6))[0]
    assert wide > 75 > narrow
    assert min(wide, narrow) == narrow == min(narrow, wide)


def test_positive_feedback_and_no_crossing_fail():
    frequency = numpy.logspace(2, 10, 801)
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 1000, 1e4, 2e7))
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(frequency[:100], two_pole_loop(frequency[:100], 1000, 1e4, 2e7))
    with pytest.raises(measure.MeasureError, match="below one"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e4, 2e7))
