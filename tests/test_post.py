import math

import numpy
import pytest

from flarix import measure, post


def write(path, names, columns):
    rows = numpy.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run(capsys, argv):
    code = post.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(name + " =")]


def test_function_gain_of_a_known_tone(tmp_path, capsys):
    time = numpy.linspace(0, 3e-6, 30001)
    source = 0.025 * numpy.sin(2 * math.pi * 5e5 * time)
    output = 10 ** (20.3 / 20) * 0.025 * numpy.sin(2 * math.pi * 5e5 * time - 0.4)
    write(tmp_path / "function.txt", ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"],
          [time, 0.9 + output / 2, 0.9 - output / 2, 0.8 + source / 2, 0.8 - source / 2])
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "function"])
    assert code == 0
    assert figures(out, "gain_db") == [pytest.approx(20.3, abs=1e-3)]


def test_function_missing_record_fails(tmp_path, capsys):
    code, _, err = run(capsys, ["--folder", str(tmp_path), "function"])
    assert code == 1
    assert "no such data file" in err


def response_record(path, dc_gain, pass_gain, stop_gain):
    time = numpy.linspace(0, 3e-6, 60001)
    step = numpy.where(time < 1.5e-6, 0.02, -0.02)
    tones = 0.01 * numpy.sin(2 * math.pi * 2e6 * time) + 0.01 * numpy.sin(2 * math.pi * 1e7 * time)
    output = dc_gain * step + pass_gain * 0.01 * numpy.sin(2 * math.pi * 2e6 * time - 1.0) \
        + stop_gain * 0.01 * numpy.sin(2 * math.pi * 1e7 * time + 2.0) + 0.003
    write(path, ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"],
          [time, 0.9 + output / 2, 0.9 - output / 2, 0.8 + (step + tones) / 2, 0.8 - (step + tones) / 2])


def test_response_of_known_gains_in_both_code_orders(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0 * 10 ** (-1.1 / 20), 10.0 * 10 ** (-33 / 20))
    response_record(tmp_path / "response_code15.txt", 13.0, 13.0 * 10 ** (-0.7 / 20), 13.0 * 10 ** (-37 / 20))
    for order in ("0,15", "15,0"):
        code, out, _ = run(capsys, ["--folder", str(tmp_path), "response", "--codes", order])
        assert code == 0
        expected = {"0,15": ([-1.1, -0.7], [33, 37]), "15,0": ([-0.7, -1.1], [37, 33])}[order]
        assert figures(out, "resp_2mhz_db") == [pytest.approx(value, abs=0.01) for value in expected[0]]
        assert figures(out, "rej_10mhz_db") == [pytest.approx(value, abs=0.05) for value in expected[1]]


def test_response_with_an_inverted_step_fails(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", -10.0, 10.0, 0.2)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 1
    assert "not positive" in err


def loop_files(folder, code, state, gain, second_pole):
    """A single-pole driver of output impedance 10 kOhm into a 100 fF gate, with a second pole."""
    frequency = numpy.logspace(3, 10, 141)
    s = 2j * math.pi * frequency
    forward = gain / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * second_pole)))
    output, load = 10e3, 1 / (s * 100e-15)
    current_into_load = 1 / (load + output + forward * load)
    v_load = current_into_load * load
    v_driver = v_load - 1
    node = 1 / (1 / load + (1 + forward) / output)
    i_driver = node * (1 + forward) / output
    write(folder / f"cmloop_code{code}_state{state}_voltage.txt",
          ["frequency", "v(vcmc_driver)", "v(vcmc_driver)", "v(vcmc_load)", "v(vcmc_load)"],
          [frequency, v_driver.real, v_driver.imag, v_load.real, v_load.imag])
    write(folder / f"cmloop_code{code}_state{state}_current.txt",
          ["frequency", "i(vprobe)", "i(vprobe)"], [frequency, i_driver.real, i_driver.imag])


def test_cmloop_prints_every_margin_and_names_the_worst(tmp_path, capsys):
    loop_files(tmp_path, 0, 1, 1000, 5e8)
    loop_files(tmp_path, 0, 2, 1000, 3e7)
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "cmloop", "--codes", "0", "--states", "1-2"])
    assert code == 0
    margins = figures(out, "pm_deg")
    frequency = numpy.logspace(3, 10, 141)
    s = 2j * math.pi * frequency
    load = 1 / (s * 100e-15)
    for margin, second_pole in zip(margins, (5e8, 3e7)):
        exact = 1000 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * second_pole))) * load / (load + 10e3)
        assert margin == pytest.approx(measure.phase_margin(frequency, exact)[0], abs=0.01)
    assert margins[0] > margins[1] + 20
    assert "phase 2" in out


def test_cmloop_missing_state_fails(tmp_path, capsys):
    loop_files(tmp_path, 0, 1, 1000, 5e8)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "cmloop", "--codes", "0", "--states", "1-2"])
    assert code == 1
    assert "state2" in err


def test_gm_distortion_of_a_known_cubic(tmp_path, capsys):
    time = numpy.linspace(1.99e-6, 3e-6, 20201)
    phase = 2 * math.pi * 1e6 * time
    for code, third in ((8, 1e-4), (15, 1e-3)):
        current = 1e-3 * numpy.sin(phase) - third * 1e-3 * numpy.sin(3 * phase)
        voltage = 0.5 * numpy.sin(phase) + 0.5 * 3 * third * numpy.sin(3 * phase)
        write(tmp_path / f"gm_tone_code{code}.txt", ["time", "v(hp)", "v(hn)", "vsp#branch", "vsn#branch"],
              [time, 0.9 + voltage / 2, 0.9 - voltage / 2, -current / 2, current / 2])
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "gm", "--codes", "15,8"])
    assert code == 0
    assert figures(out, "hd3_pair_dbc") == [pytest.approx(-80, abs=0.01)]
    assert figures(out, "hd3_pair_code15_dbc") == [pytest.approx(-60, abs=0.01)]
    assert figures(out, "hd3_h_dbc") == [pytest.approx(20 * math.log10(3e-4), abs=0.01)]
    assert figures(out, "vod_pp") == [pytest.approx(1.0, abs=1e-4)]
