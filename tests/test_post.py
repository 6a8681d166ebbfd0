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
    # The window holds half a period of the tone, over an offset and the ADC's 10 MHz ripple.
    time = numpy.linspace(0, 1.5e-6, 6001)
    source = 0.025 * numpy.sin(2 * math.pi * 5e5 * time)
    output = 10 ** (20.3 / 20) * 0.025 * numpy.sin(2 * math.pi * 5e5 * time - 0.4) + 0.03 + 0.002 * numpy.cos(2 * math.pi * 1e7 * time)
    write(tmp_path / "function.txt", ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"],
          [time, 0.9 + output / 2, 0.9 - output / 2, 0.8 + source / 2, 0.8 - source / 2])
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "function"])
    assert code == 0
    assert figures(out, "gain_db") == [pytest.approx(20.3, abs=1e-3)]
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "function", "--window", "0.2e-6:1.5e-6"])
    assert figures(out, "gain_db") == [pytest.approx(20.3, abs=1e-3)]


def test_function_missing_record_fails(tmp_path, capsys):
    code, _, err = run(capsys, ["--folder", str(tmp_path), "function"])
    assert code == 1
    assert "no such data file" in err


def test_fit_of_known_terms_on_a_part_period():
    time = numpy.sort(numpy.concatenate((numpy.linspace(0, 1e-6, 3001), numpy.linspace(0.2e-6, 0.9e-6, 777))))
    wave = (0.1 + 3e4 * (time - 0.5e-6) + 0.2 * numpy.cos(2 * math.pi * 2e6 * time + 0.3)
            + (0.01 + 2e4 * (time - 0.5e-6)) * numpy.cos(2 * math.pi * 1e7 * time - 1.2))
    for taper in (False, True):
        level, slope, tones = post.fit(time, wave, 0.3e-6, 0.7e-6, [2e6], [1e7], taper=taper)
        assert level == pytest.approx(0.1, abs=1e-9)
        assert slope == pytest.approx(3e4, rel=1e-8)
        assert tones[2e6] == pytest.approx(0.2 * numpy.exp(0.3j), abs=1e-9)
        assert tones[1e7] == pytest.approx(0.01 * numpy.exp(-1.2j), abs=1e-9)


RUN, SAMPLE_RUN, RAMP = 2.6e-6, 1.5e-6, 1.5e-6


def response_record(path, dc_gain, pass_gain, direct, folded, kick=0.004, offset=0.02, moved=25e-9, end=RUN, ramp=0.02, scale=1,
                    pass_hz=2e6, stop_hz=1e7):
    """The response bench's record: the 10 MHz tone moving by `moved` 500 ns before the ramp, at zero input level,
    then a ramp of the input level and the 2 MHz tone over the run's last 1.5 us, each time times scale. The 1 MHz
    channel's record has its tones at pass_hz and stop_hz, the stop tone at the ADC's rate.

    The 10 MHz output is Re((direct X + folded conj(X) + kick L) exp(j w t)) for the input phasor X, where the ADC's
    kick follows the output's level L, offset included, and brings its second harmonic too.
    """
    end = end * scale
    time = numpy.linspace(0, end, int(round(end / 0.25e-9)) + 1)
    ramp_start = end - RAMP * scale
    level = ramp * numpy.clip((time - ramp_start) / (RAMP * scale), 0, None)
    w = 2 * math.pi * stop_hz
    stop_in = 0.01 * numpy.exp(-0.5j * math.pi - 1j * w * numpy.where(time < ramp_start - 0.5e-6 * scale, 0, moved))
    level_out = dc_gain * level + offset
    passing = time >= ramp_start
    source = level + passing * 0.01 * numpy.sin(2 * math.pi * pass_hz * time) + (stop_in * numpy.exp(1j * w * time)).real
    # The ADC mixes the 2 MHz tone to 8 and 12 MHz.
    output = (level_out + passing * pass_gain * 0.01 * (numpy.sin(2 * math.pi * pass_hz * time - 1.0)
                                                       + 0.3 * numpy.cos(2 * math.pi * (stop_hz - pass_hz) * time)
                                                       - 0.2 * numpy.sin(2 * math.pi * (stop_hz + pass_hz) * time))
              + ((direct * stop_in + folded * stop_in.conjugate() + kick * level_out) * numpy.exp(1j * w * time)).real
              + 0.5 * kick * level_out * numpy.cos(2 * w * time + 0.3))
    write(path, ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"],
          [time, 0.9 + output / 2, 0.9 - output / 2, 0.8 + source / 2, 0.8 - source / 2])


def stop_terms(dc_gain, direct_db, folded_db):
    """Direct and folded terms at the given levels below DC, at unrelated phases."""
    return dc_gain * 10 ** (-direct_db / 20) * numpy.exp(0.7j), dc_gain * 10 ** (-folded_db / 20) * numpy.exp(-1.9j)


def worst_phase(direct_db, folded_db):
    return -20 * math.log10(10 ** (-direct_db / 20) + 10 ** (-folded_db / 20))


def test_response_of_known_gains_in_both_code_orders(tmp_path, capsys):
    # Code 0 has the larger direct term, code 15 the larger folded term.
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0 * 10 ** (-1.1 / 20), *stop_terms(10.0, 35, 45))
    response_record(tmp_path / "response_code15.txt", 13.0, 13.0 * 10 ** (-0.7 / 20), *stop_terms(13.0, 44, 38))
    worst = {0: worst_phase(35, 45), 15: worst_phase(44, 38)}
    one_phase = {}
    for code, dc_gain, levels in ((0, 10.0, (35, 45)), (15, 13.0, (44, 38))):
        direct, folded = stop_terms(dc_gain, *levels)
        x = 0.01 * numpy.exp(-0.5j * math.pi)
        one_phase[code] = 20 * math.log10(dc_gain / abs(direct + folded * x.conjugate() / x))
    for order in ("0,15", "15,0"):
        code, out, _ = run(capsys, ["--folder", str(tmp_path), "response", "--codes", order])
        assert code == 0
        codes = [int(part) for part in order.split(",")]
        assert figures(out, "dc_gain_db") == [pytest.approx(20 * math.log10({0: 10.0, 15: 13.0}[c]), abs=1e-4) for c in codes]
        assert figures(out, "resp_2mhz_db") == [pytest.approx({0: -1.1, 15: -0.7}[c], abs=1e-4) for c in codes]
        assert figures(out, "rej_10mhz_db") == [pytest.approx(worst[c], abs=1e-3) for c in codes]
        assert figures(out, "rej_10mhz_one_phase_db") == [pytest.approx(one_phase[c], abs=1e-3) for c in codes]
        assert figures(out, "fold_10mhz_db") == [pytest.approx({0: -10, 15: 6}[c], abs=1e-3) for c in codes]
        assert figures(out, "kick_10mhz_db") == [pytest.approx(20 * math.log10(0.004), abs=1e-3)] * 2
        assert figures(out, "zero_level_mv") == [pytest.approx(20, abs=1e-3)] * 2
    assert worst[0] < one_phase[0] - 0.2 and worst[15] < one_phase[15] - 0.2


def test_response_kick_of_either_sign(tmp_path, capsys):
    # The kick at the offset's level is 8% of the 10 MHz output, so a reading that kept it, or took it out with
    # the wrong sign, would move the rejection by over half a decibel.
    for kick in (0.004, -0.004):
        response_record(tmp_path / "response_code0.txt", 10.0, 10.0, *stop_terms(10.0, 35, 45), kick=kick)
        code, out, _ = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
        assert code == 0
        assert figures(out, "rej_10mhz_db") == [pytest.approx(worst_phase(35, 45), abs=1e-3)]
        assert figures(out, "fold_10mhz_db") == [pytest.approx(-10, abs=1e-3)]


def test_response_tone_moved_the_other_way(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0, *stop_terms(10.0, 35, 45), moved=-25e-9)
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 0
    assert figures(out, "rej_10mhz_db") == [pytest.approx(worst_phase(35, 45), abs=1e-3)]
    assert figures(out, "fold_10mhz_db") == [pytest.approx(-10, abs=1e-3)]


def test_response_of_a_mismatch_sample_reads_the_2mhz_response_alone(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0 * 10 ** (-1.3 / 20), *stop_terms(10.0, 35, 45), end=SAMPLE_RUN)
    response_record(tmp_path / "response_code15.txt", 11.0, 11.0 * 10 ** (-0.9 / 20), *stop_terms(11.0, 35, 45), end=SAMPLE_RUN)
    for order in ("0,15", "15,0"):
        code, out, _ = run(capsys, ["--folder", str(tmp_path), "response", "--codes", order])
        assert code == 0
        codes = [int(part) for part in order.split(",")]
        assert figures(out, "resp_2mhz_db") == [pytest.approx({0: -1.3, 15: -0.9}[c], abs=1e-4) for c in codes]
        assert figures(out, "rej_10mhz_db") == []


def test_response_with_twice_the_window(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0 * 10 ** (-1.1 / 20), *stop_terms(10.0, 35, 45), scale=2)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 1
    assert "neither a corner run" in err
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0", "--scale", "2"])
    assert code == 0
    assert figures(out, "resp_2mhz_db") == [pytest.approx(-1.1, abs=1e-4)]
    assert figures(out, "rej_10mhz_db") == [pytest.approx(worst_phase(35, 45), abs=1e-3)]


def test_response_with_a_tone_that_did_not_move_fails(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0, *stop_terms(10.0, 35, 45), moved=0)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 1
    assert "moved by 0.0 degrees" in err


def test_response_with_an_inverted_or_missing_ramp_fails(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", -10.0, 10.0, *stop_terms(10.0, 35, 45))
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 1
    assert "not positive" in err
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0, *stop_terms(10.0, 35, 45), ramp=-0.02)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 1
    assert "does not ramp up" in err


def test_response_with_a_missing_garbled_or_short_record_fails(tmp_path, capsys):
    response_record(tmp_path / "response_code0.txt", 10.0, 10.0, *stop_terms(10.0, 35, 45))
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response"])
    assert code == 1
    assert "response_code15.txt: no such data file" in err
    lines = (tmp_path / "response_code0.txt").read_text().splitlines()
    garbled = list(lines)
    garbled[3000] = garbled[3000].replace("e", "x", 1)
    (tmp_path / "response_code0.txt").write_text("\n".join(garbled) + "\n")
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 1
    assert "not numbers" in err
    # A run cut short at 2.0 us ends neither as a corner run nor as a sample's.
    (tmp_path / "response_code0.txt").write_text("\n".join(lines[:8002]) + "\n")
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"])
    assert code == 1
    assert "neither a corner run" in err


def cmstep_record(path, step, settling_constant, ripple, step_at=0.81e-6, end=1.6e-6):
    """Common mode stepping by `step` at step_at with a first-order settling, under a ripple that the ADC's
    edges at 52 ns + k 100 ns kick, each kick decaying over 10 ns."""
    time = numpy.linspace(0, end, int(round(end / 0.1e-9)) + 1)
    since = numpy.clip(time - step_at, 0, None)
    common = 0.9 + step * (1 - numpy.exp(-since / settling_constant))
    phase = numpy.mod(time - 52e-9, 100e-9)
    kick = numpy.where(phase < 50e-9, 1.0, -1.0) * numpy.exp(-numpy.mod(phase, 50e-9) / 10e-9)
    common = common + ripple / 2 * (kick - numpy.mean(kick[(time >= 52e-9) & (time < 152e-9)]))
    write(path, ["time", "v(outp)", "v(outn)"], [time, common + 0.1 * numpy.sin(1e7 * time), common - 0.1 * numpy.sin(1e7 * time)])


def test_cmstep_settling_of_a_known_step_under_ripple(tmp_path, capsys):
    # 100 ns to 2.5 mV of 50 mV is 100 ln(20) = 300 ns, which the ripple of 6 mV would hide.
    cmstep_record(tmp_path / "cmstep.txt", 0.05, 100e-9, 0.006)
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "cmstep"])
    assert code == 0
    assert figures(out, "cm_step_settle_ns") == [pytest.approx(100 * math.log(20), abs=10)]
    assert figures(out, "cm_step_mv") == [pytest.approx(50, abs=0.2)]
    assert figures(out, "cm_ripple_mv") == [pytest.approx(6, abs=0.5)]
    # At 150 ns the last period, which sets the final level, still lies 0.5 mV short of it.
    cmstep_record(tmp_path / "cmstep.txt", 0.05, 150e-9, 0.006)
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "cmstep"])
    short = 0.05 * math.exp(-(1.502e-6 - 0.81e-6) / 150e-9)
    assert short > 0.0004
    assert figures(out, "cm_step_settle_ns") == [pytest.approx(150 * math.log(0.05 / (0.0025 + short)), abs=10)]
    # The same step later in a longer record
    cmstep_record(tmp_path / "cmstep.txt", 0.05, 100e-9, 0.006, step_at=1.51e-6, end=3e-6)
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "cmstep", "--step-at", "1.51e-6"])
    assert figures(out, "cm_step_settle_ns") == [pytest.approx(100 * math.log(20), abs=10)]


def test_cmstep_falling_step(tmp_path, capsys):
    cmstep_record(tmp_path / "cmstep.txt", -0.05, 100e-9, 0.006)
    code, out, _ = run(capsys, ["--folder", str(tmp_path), "cmstep", "--step-mv", "-50"])
    assert code == 0
    assert figures(out, "cm_step_settle_ns") == [pytest.approx(100 * math.log(20), abs=10)]
    assert figures(out, "cm_step_mv") == [pytest.approx(-50, abs=0.2)]


def test_cmstep_with_a_swapped_step_fails(tmp_path, capsys):
    cmstep_record(tmp_path / "cmstep.txt", -0.05, 150e-9, 0.006)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "cmstep"])
    assert code == 1
    assert "not with the 50 mV step" in err


def test_cmstep_that_never_settles_fails(tmp_path, capsys):
    cmstep_record(tmp_path / "cmstep.txt", 0.05, 400e-9, 0.006)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "cmstep"])
    assert code == 1
    assert "last three periods" in err


def test_cmstep_with_a_missing_or_garbled_record_fails(tmp_path, capsys):
    code, _, err = run(capsys, ["--folder", str(tmp_path), "cmstep"])
    assert code == 1
    assert "no such data file" in err
    cmstep_record(tmp_path / "cmstep.txt", 0.05, 100e-9, 0.006)
    lines = (tmp_path / "cmstep.txt").read_text().splitlines()
    (tmp_path / "cmstep.txt").write_text("\n".join(lines[:12000]) + "\n")
    code, _, err = run(capsys, ["--folder", str(tmp_path), "cmstep"])
    assert code == 1
    assert "four after it" in err
    lines[500] = lines[500] + " 0.9"
    (tmp_path / "cmstep.txt").write_text("\n".join(lines) + "\n")
    code, _, err = run(capsys, ["--folder", str(tmp_path), "cmstep"])
    assert code == 1
    assert "not numbers" in err


def loop_files(folder, code, state, gain, second_pole, stem="cmloop"):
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
    write(folder / f"{stem}_code{code}_state{state}_voltage.txt",
          ["frequency", "v(vcmc_driver)", "v(vcmc_driver)", "v(vcmc_load)", "v(vcmc_load)"],
          [frequency, v_driver.real, v_driver.imag, v_load.real, v_load.imag])
    write(folder / f"{stem}_code{code}_state{state}_current.txt",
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


def test_cmloop_second_channel_reads_its_own_records_under_its_own_names(tmp_path, capsys):
    # The 2 MHz records hold the better loop, so a swapped stem would show as a margin 20 degrees high.
    loop_files(tmp_path, 0, 0, 1000, 5e8, stem="cmfb")
    loop_files(tmp_path, 0, 0, 1000, 3e7, stem="cmfb_1mhz")
    arguments = ["--folder", str(tmp_path), "cmloop", "--codes", "0", "--states", "0"]
    code, out, _ = run(capsys, arguments + ["--stem", "cmfb"])
    assert code == 0
    first = figures(out, "pm_deg")
    code, out, _ = run(capsys, arguments + ["--stem", "cmfb_1mhz", "--suffix", "_1mhz"])
    assert code == 0
    assert figures(out, "pm_deg") == []
    second = figures(out, "pm_1mhz_deg")
    assert len(first) == len(second) == 1
    assert first[0] > second[0] + 20
    assert len(figures(out, "crossover_1mhz_mhz")) == 1


def test_cmloop_second_channel_missing_record_fails(tmp_path, capsys):
    loop_files(tmp_path, 0, 0, 1000, 5e8, stem="cmfb")
    code, _, err = run(capsys, ["--folder", str(tmp_path), "cmloop", "--stem", "cmfb_1mhz", "--suffix", "_1mhz",
                                "--codes", "0", "--states", "0"])
    assert code == 1
    assert "cmfb_1mhz" in err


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


ONE_MEGAHERTZ = ["--stem", "response_1mhz", "--pass-hz", "1e6", "--stop-hz", "5e6", "--adc-hz", "5e6", "--scale", "2"]


def test_response_of_the_1mhz_channel_in_both_code_orders(tmp_path, capsys):
    # Times doubled, tones at 1 and 5 MHz, and the 5 MHz tone moved by its own quarter period, 50 ns.
    channel = {"scale": 2, "pass_hz": 1e6, "stop_hz": 5e6, "moved": 50e-9}
    response_record(tmp_path / "response_1mhz_code0.txt", 10.0, 10.0 * 10 ** (-1.2 / 20), *stop_terms(10.0, 33, 41), **channel)
    response_record(tmp_path / "response_1mhz_code15.txt", 12.0, 12.0 * 10 ** (-0.6 / 20), *stop_terms(12.0, 42, 36), **channel)
    for order in ("0,15", "15,0"):
        code, out, _ = run(capsys, ["--folder", str(tmp_path), "response", "--codes", order] + ONE_MEGAHERTZ)
        assert code == 0
        codes = [int(part) for part in order.split(",")]
        assert figures(out, "resp_1mhz_db") == [pytest.approx({0: -1.2, 15: -0.6}[c], abs=1e-4) for c in codes]
        assert figures(out, "rej_5mhz_db") == [pytest.approx({0: worst_phase(33, 41), 15: worst_phase(42, 36)}[c], abs=1e-3) for c in codes]
        assert figures(out, "fold_5mhz_db") == [pytest.approx({0: -8, 15: 6}[c], abs=1e-3) for c in codes]
        assert figures(out, "resp_2mhz_db") == [] and figures(out, "rej_10mhz_db") == []


def test_response_of_the_1mhz_channel_read_at_the_wrong_rate_fails(tmp_path, capsys):
    channel = {"scale": 2, "pass_hz": 1e6, "stop_hz": 5e6, "moved": 50e-9}
    response_record(tmp_path / "response_1mhz_code0.txt", 10.0, 10.0, *stop_terms(10.0, 33, 41), **channel)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0", "--stem", "response_1mhz"])
    assert code == 1
    assert "neither a corner run" in err
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"] + ONE_MEGAHERTZ[:-4] + ["--scale", "2"])
    assert code == 1
    assert "no harmonic of the ADC's rate" in err
    code, _, err = run(capsys, ["--folder", str(tmp_path), "response", "--codes", "0"] + ONE_MEGAHERTZ[2:])
    assert code == 1
    assert "no such data file" in err


def test_megahertz_names():
    assert [post.megahertz(value) for value in (2e6, 10e6, 1e6, 5e6, 0.5e6)] == ["2mhz", "10mhz", "1mhz", "5mhz", "0p5mhz"]


def modechange_record(path, up_mv, down_mv, changes=(552e-9, 1752e-9), end=2552e-9, switch_bw=True, switch_adc=True):
    """The modechange bench's record: bw and the ADC's period change at `changes`, and the common mode decays
    from up_mv after the rise of bw and from down_mv after its fall, with 150 ns time constants, under a ripple
    locked to the ADC's edges that averages to zero over each period."""
    # Each change stands on the grid twice, just before and just after, as the simulator's breakpoints give it.
    time = numpy.linspace(0, end, int(round(end / 0.25e-9)) + 1)
    time = numpy.sort(numpy.concatenate((time[numpy.min(numpy.abs(time[:, None] - numpy.array(changes)), axis=1) > 1e-12],
                                         numpy.array(changes) - 1e-14, numpy.array(changes) + 1e-14)))
    vdd = 1.8
    high = (time >= changes[0]) & (time < changes[1]) if switch_bw else numpy.zeros(len(time), bool)
    period = numpy.where((time >= changes[0]) & (time < changes[1]) & switch_adc, 200e-9, 100e-9)
    # Hold rises at 52 ns and every period on, in the period of the stretch.
    origin = numpy.where(time < changes[0], 52e-9, numpy.where(time < changes[1], changes[0], changes[1]))
    phase = numpy.mod(time - origin, period) / period
    hold = vdd * (phase < 0.5)
    ripple = 0.004 * numpy.sin(2 * math.pi * phase)
    common = 0.9 + ripple
    for change, size in zip(changes, (up_mv, down_mv)):
        after = time >= change
        common = common + after * size / 1000 * numpy.exp(-numpy.clip(time - change, 0, None) / 150e-9)
    differential = 0.01 * numpy.sin(2 * math.pi * 1e6 * time)
    write(path, ["time", "v(outp)", "v(outn)", "v(bw)", "v(hold)", "v(vdd)"],
          [time, common + differential / 2, common - differential / 2, vdd * high, hold, numpy.full(len(time), vdd)])


def first_period_mv(size_mv, period):
    return size_mv * 150e-9 / period * (1 - math.exp(-period / 150e-9))


def test_modechange_of_known_excursions_either_worst(tmp_path, capsys):
    for up_mv, down_mv in ((30.0, -12.0), (8.0, -40.0)):
        modechange_record(tmp_path / "modechange.txt", up_mv, down_mv)
        code, out, _ = run(capsys, ["--folder", str(tmp_path), "modechange"])
        assert code == 0
        up = first_period_mv(up_mv, 200e-9)
        # The rise's decay is 8 periods old by the fall, and adds in.
        down = first_period_mv(down_mv, 100e-9) + first_period_mv(up_mv, 100e-9) * math.exp(-1200e-9 / 150e-9)
        assert figures(out, "cm_up_error_mv") == [pytest.approx(abs(up), abs=1e-3)]
        assert figures(out, "cm_down_error_mv") == [pytest.approx(abs(down), abs=1e-3)]
        assert figures(out, "cm_error_mv") == [pytest.approx(max(abs(up), abs(down)), abs=1e-3)]
        assert figures(out, "cm_before_mv") == [pytest.approx(0, abs=1e-3)]


def test_modechange_without_the_change_fails(tmp_path, capsys):
    modechange_record(tmp_path / "modechange.txt", 30.0, -12.0, switch_bw=False)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "modechange"])
    assert code == 1
    assert "not the change to high" in err
    modechange_record(tmp_path / "modechange.txt", 30.0, -12.0, switch_adc=False)
    code, _, err = run(capsys, ["--folder", str(tmp_path), "modechange"])
    assert code == 1
    assert "hold rises 12 times in the 6 periods" in err
    code, _, err = run(capsys, ["--folder", str(tmp_path), "modechange", "--changes", "552e-9,2500e-9"])
    assert code == 1
    (tmp_path / "modechange.txt").unlink()
    code, _, err = run(capsys, ["--folder", str(tmp_path), "modechange"])
    assert code == 1
    assert "no such data file" in err
