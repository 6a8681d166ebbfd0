import json
import math
import re

import numpy
import pytest

from flarix import session, trim


class TableTester:
    """A tester whose part has a known gain in dB at every code, an input-referred offset and an output offset
    that follows no code. Its input stands at the low level after the first two-level step, as the powered
    tester's does."""

    def __init__(self, gains_db, input_offset=0.0004, step_volts=0.01, output_offset=0.0):
        self.gains_db, self.input_offset, self.step_volts, self.output_offset = gains_db, input_offset, step_volts, output_offset
        self.probed, self.two_level = [], []

    def output(self, code, source):
        return 10 ** (self.gains_db[code] / 20) * (source + self.input_offset) + self.output_offset

    def step(self, code):
        if code not in self.probed:
            self.probed.append(code)
        self.two_level.append(code)
        high, low = self.step_volts, -self.step_volts
        return trim.StepReading(code, high, low, self.output(code, high), self.output(code, low))

    def probe(self, code):
        if code not in self.probed:
            self.probed.append(code)
        return trim.LevelReading(code, -self.step_volts, self.output(code, -self.step_volts))


def linear_table(first=17.5, step=0.33):
    return [first + step * code for code in range(16)]


def test_known_gain_finds_exact_code():
    table = linear_table()
    tester = TableTester(table)
    result = trim.search(tester, table[11])
    assert result.code == 11
    assert result.gain_db == pytest.approx(table[11])


@pytest.mark.parametrize("code", range(15))
def test_target_seven_tenths_of_a_step_above_returns_next_code(code):
    table = linear_table()
    target = table[code] + 0.7 * (table[code + 1] - table[code])
    tester = TableTester(table)
    assert trim.search(tester, target).code == code + 1
    assert len(tester.probed) <= 5


@pytest.mark.parametrize("code", range(15))
def test_target_three_tenths_of_a_step_above_keeps_code(code):
    table = linear_table()
    target = table[code] + 0.3 * (table[code + 1] - table[code])
    assert trim.search(TableTester(table), target).code == code


def test_both_probe_orders_occur_and_agree():
    table = linear_table()
    orders = set()
    for code in range(15):
        for share, expected in ((0.7, code + 1), (0.3, code)):
            tester = TableTester(table)
            assert trim.search(tester, table[code] + share * (table[code + 1] - table[code])).code == expected
            orders.add(tester.probed.index(code) < tester.probed.index(code + 1))
    assert orders == {True, False}


def test_uneven_steps_pick_nearer_in_db():
    table = linear_table()
    table[6], table[7] = 19.9, 20.3
    assert trim.search(TableTester(table), 20.05).code == 6
    table[6], table[7] = 19.7, 20.1
    assert trim.search(TableTester(table), 20.05).code == 7


def test_targets_beyond_the_range_end_on_the_end_codes():
    table = linear_table()
    assert trim.search(TableTester(table), 10.0).code == 0
    assert trim.search(TableTester(table), 30.0).code == 15
    assert trim.search(TableTester(table), 30.0).at_end


def test_offset_is_read_at_code_eight_with_its_sign():
    table = linear_table()
    tester = TableTester(table, input_offset=-0.0032 / 10 ** (table[8] / 20))
    result = trim.search(tester, 20.0)
    assert tester.probed[0] == 8
    assert result.offset_at_mid == pytest.approx(-0.0032)
    assert result.input_offset == pytest.approx(-0.0032 / 10 ** (table[8] / 20))


def test_gain_reading_from_a_step():
    reading = trim.StepReading(3, 0.01, -0.01, 0.105, -0.095)
    assert reading.gain == pytest.approx(10.0)
    assert reading.gain_db == pytest.approx(20.0)
    assert reading.offset == pytest.approx(0.005)


def test_swapped_output_levels_fail():
    class Swapped(TableTester):
        def output(self, code, source):
            return -super().output(code, source)

    with pytest.raises(trim.TrimError, match="not positive"):
        trim.search(Swapped(linear_table()), 20.0)


def test_not_a_number_reading_fails():
    class Broken(TableTester):
        def step(self, code):
            return trim.StepReading(code, 0.01, -0.01, math.nan, 0.0)

    with pytest.raises(trim.TrimError, match="finite"):
        trim.search(Broken(linear_table()), 20.0)


class FakeSession:
    """Stands in for libngspice: a part with a known gain per code, an offset that follows the gain, a
    first-order settling and the ADC's 10 MHz ripple, sampled every nanosecond."""

    def __init__(self, gains_db, offset=0.003, settle=50e-9, ripple=0.02, third=0.0, swap=False, overshoot=0.0, bw_volts=0.0,
                 supply=lambda time: numpy.full(len(time), 1.8)):
        self.gains_db, self.offset, self.settle, self.ripple, self.third = gains_db, offset, settle, ripple, third
        self.swap, self.overshoot, self.bw_volts, self.supply = swap, overshoot, bw_volts, supply
        self.bits, self.sources, self.tone = [0, 0, 0, 0], {"vstepp": 0.805, "vstepn": 0.795}, (0.0, 1e6, 0.0)
        self.time, self.input, self.output, self.target, self.started, self.commands = [0.0], [0.0], [0.0], None, False, []

    def code(self):
        return sum(bit << index for index, bit in enumerate(self.bits))

    def command(self, text):
        self.commands.append(text)
        if match := re.fullmatch(r"alter vt(\d) dc=(\S+)", text):
            self.bits[int(match[1])] = int(float(match[2]) > 0.9)
        elif match := re.fullmatch(r"alter (vstep[pn]) dc=(\S+)", text):
            self.sources[match[1]] = float(match[2])
        elif match := re.fullmatch(r"alter @vtonep\[sin\] = \[ 0 (\S+) (\S+) (\S+) \]", text):
            self.tone = (float(match[1]), float(match[2]), float(match[3]))
        elif match := re.fullmatch(r"stop when time ge (\S+)", text):
            self.target = float(match[1]) * (1 + self.overshoot)
        elif text.startswith("tran") or text == "resume":
            assert (text == "resume") == self.started
            self.started = True
            self.advance()
        return []

    def advance(self):
        gain = 10 ** (self.gains_db[self.code()] / 20)
        steps = numpy.arange(self.time[-1] + 1e-9, self.target + 1e-12, 1e-9)
        amplitude, frequency, delay = self.tone
        for time in steps:
            tone = 2 * amplitude * math.sin(2 * math.pi * frequency * (time - delay)) if time >= delay else 0.0
            source = self.sources["vstepp"] - self.sources["vstepn"] + tone
            aim = gain * source + self.offset * gain / 10 + self.third * (gain * tone) ** 3
            settled = aim + (self.output[-1] - aim) * math.exp(-1e-9 / self.settle)
            self.time.append(time)
            self.input.append(source)
            self.output.append(settled)

    def vector(self, name):
        time = numpy.array(self.time)
        output = numpy.array(self.output) + self.ripple * numpy.sin(2 * math.pi * 10e6 * time)
        sign = -1 if self.swap else 1
        return {"time": time, "inp": numpy.array(self.input) / 2 + 0.8, "inn": -numpy.array(self.input) / 2 + 0.8,
                "outp": 0.9 + sign * output / 2, "outn": 0.9 - sign * output / 2, "bw": numpy.full(len(time), self.bw_volts),
                "vdd": self.supply(time)}[name]


def powered(fake):
    return trim.PoweredTester(fake, 1.8, timing=trim.Timing(end=20e-6))


def test_powered_search_finds_the_code_and_offset_through_the_ripple():
    table = linear_table()
    fake = FakeSession(table)
    result = trim.search(powered(fake), table[5] + 0.7 * (table[6] - table[5]))
    assert result.code == 6
    assert result.gain_db == pytest.approx(table[6], abs=1e-3)
    assert result.offset_at_mid == pytest.approx(0.003 * 10 ** (table[8] / 20) / 10, rel=1e-3)


def test_powered_search_keeps_one_transient():
    fake = FakeSession(linear_table())
    tester = powered(fake)
    trim.search(tester, 20.0)
    assert sum(command.startswith("tran") for command in fake.commands) == 1
    assert fake.time[-1] == pytest.approx(tester.now)


def test_powered_search_with_outputs_swapped_fails():
    with pytest.raises(trim.TrimError, match="not positive"):
        trim.search(powered(FakeSession(linear_table(), swap=True)), 20.0)


def test_slow_settling_is_seen_in_the_reading():
    table = linear_table()
    settled = trim.search(powered(FakeSession(table, ripple=0.0)), 30.0)
    slow = trim.search(powered(FakeSession(table, ripple=0.0, settle=400e-9)), 30.0)
    assert settled.readings[0].gain_db == pytest.approx(table[8], abs=1e-4)
    assert slow.readings[0].gain_db < table[8] - 0.01


def test_run_that_stops_late_fails():
    with pytest.raises(trim.TrimError, match="stopped at"):
        trim.search(powered(FakeSession(linear_table(), overshoot=0.01)), 20.0)


def test_search_past_the_transient_fails():
    tester = trim.PoweredTester(FakeSession(linear_table()), 1.8, timing=trim.Timing(end=3e-6))
    with pytest.raises(trim.TrimError, match="run past"):
        trim.search(tester, 20.0)


def test_distortion_of_a_known_third_harmonic():
    fake = FakeSession(linear_table(), ripple=0.0, settle=1e-9, third=2.0)
    tester = powered(fake)
    tester.step(8)
    hd3 = tester.distortion(8, 0.025, 1e6)
    # A cubic term k y^3 on a tone of peak y adds 3 k y^3 / 4 to the fundamental and gives a third
    # harmonic of k y^3 / 4.
    peak = 10 ** (linear_table()[8] / 20) * 0.05
    assert hd3 == pytest.approx(20 * math.log10(2.0 * peak ** 2 / 4 / (1 + 3 * 2.0 * peak ** 2 / 4)), abs=0.05)


def test_missing_vector_fails():
    class Missing(FakeSession):
        def vector(self, name):
            if name == "outn":
                raise session.SessionError("ngspice has no real vector outn")
            return super().vector(name)

    with pytest.raises(session.SessionError, match="outn"):
        trim.search(powered(Missing(linear_table())), 20.0)


def test_command_without_sign_off_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_ngspice_errors_are_told_from_warnings():
    log = [
        "Warning: Dynamic gmin stepping failed",
        "Note: True gmin stepping completed",
        "vin_high = 1e-2",
        " meas tran vout_low avg output from=2.25u to=2.4u failed!",
        "Error: no such vector output",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-7",
    ]
    assert session.errors(log) == [
        "meas tran vout_low avg output from=2.25u to=2.4u failed!",
        "Error: no such vector output",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-7",
    ]
    assert session.errors(["Warning: Dynamic gmin stepping failed", "vin_high = 1e-2"]) == []


def test_library_session_stops_alters_and_resumes(tmp_path):
    circuit = tmp_path / "rc.cir"
    circuit.write_text("rc\nvsource a 0 dc 1\nrseries a b 1k\ncload b 0 1n\n.end\n")
    with open(tmp_path / "log", "w") as log:
        spice = session.Session(log)
        spice.command(f"source {circuit}")
        spice.command("stop when time ge 2u")
        spice.command("tran 10n 20u")
        spice.command("delete all")
        assert spice.vector("time")[-1] == pytest.approx(2e-6)
        spice.command("alter vsource dc=2")
        spice.command("stop when time ge 4u")
        spice.command("resume")
        # One time constant after the step from 1 V to 2 V
        assert spice.vector("b")[-1] == pytest.approx(2 - math.exp(-2), abs=2e-3)
        with pytest.raises(session.SessionError, match="no such device"):
            spice.command("alter vnothing dc=1")


def test_one_level_probe_gain_against_an_input_referred_offset():
    # 20 dB and -2.45 mV at the input, so -24.5 mV at the output of code 8, as a mismatch sample shows
    reading = trim.LevelReading(12, -0.005, 10.0 * (-0.005 - 0.00245))
    assert reading.gain(-0.00245) == pytest.approx(10.0)
    assert reading.gain(-2 * 0.00245) != pytest.approx(10.0, rel=0.05)
    assert reading.gain(0.00245) != pytest.approx(10.0, rel=0.05)


def test_one_level_search_reads_every_code_through_the_offset():
    table = linear_table()
    input_offset = -0.0245 / 10 ** (table[8] / 20)
    tester = TableTester(table, input_offset=input_offset)
    result = trim.search(tester, table[12])
    assert result.code == 12
    assert result.input_offset == pytest.approx(input_offset)
    assert result.offset_at_mid == pytest.approx(-0.0245)
    for code, gain_db in result.probes.items():
        assert gain_db == pytest.approx(table[code], abs=1e-9)
    # The same offset held at the output would read code 12 about 0.3 dB off.
    held = 20 * math.log10((tester.output(12, -0.01) - result.offset_at_mid) / -0.01)
    assert abs(held - table[12]) > 0.2


@pytest.mark.parametrize("wrong", ["doubled", "swapped"])
def test_one_level_search_with_a_wrong_offset_misreads(wrong, monkeypatch):
    table = linear_table()
    input_offset = -0.0245 / 10 ** (table[8] / 20)
    right = trim.LevelReading.gain
    scale = {"doubled": 2.0, "swapped": -1.0}[wrong]
    monkeypatch.setattr(trim.LevelReading, "gain", lambda self, offset: right(self, scale * offset))
    result = trim.search(TableTester(table, input_offset=input_offset), table[12])
    assert max(abs(gain_db - table[code]) for code, gain_db in result.probes.items()) > 0.3


def test_final_gain_rests_on_its_own_two_level_reading():
    # An output offset that follows no code misleads the one-level probes a little, never the final gain.
    table = linear_table()
    tester = TableTester(table, input_offset=0.0, output_offset=0.004)
    result = trim.search(tester, table[12])
    assert result.code == 12
    assert tester.two_level == [8, 12]
    assert result.gain_db == pytest.approx(table[12], abs=1e-9)
    assert result.final.offset == pytest.approx(0.004)
    assert abs(result.probes[12] - table[12]) > 0.01


def test_final_code_eight_reuses_the_first_reading():
    table = linear_table()
    tester = TableTester(table)
    result = trim.search(tester, table[8])
    assert result.code == 8
    assert tester.two_level == [8]
    assert result.final is result.readings[0]


def test_garbled_one_level_reading_fails():
    class Garbled(TableTester):
        def probe(self, code):
            return trim.LevelReading(code, -0.01, "0.1e")

    with pytest.raises(trim.TrimError, match="two finite numbers"):
        trim.search(Garbled(linear_table()), 20.0)


def test_one_level_reading_of_another_code_fails():
    class Wrong(TableTester):
        def probe(self, code):
            return super().probe(code ^ 1)

    with pytest.raises(trim.TrimError, match="read code"):
        trim.search(Wrong(linear_table()), 20.0)


def test_probe_before_the_part_settles_fails():
    with pytest.raises(trim.TrimError, match="two-level step first"):
        powered(FakeSession(linear_table())).probe(8)


def test_powered_one_level_probes_hold_the_input():
    table = linear_table()
    fake = FakeSession(table, ripple=0.0, settle=20e-9)
    tester = powered(fake)
    result = trim.search(tester, table[12])
    assert result.code == 12
    levels = [command for command in fake.commands if command.startswith("alter vstepp")]
    # high then low at code 8, held through the probes, and high again for the final code
    assert levels == ["alter vstepp dc=0.805", "alter vstepp dc=0.795", "alter vstepp dc=0.805"]
    # Codes 12, 14 and 13 follow code 8, and the final code 12 is one more code change away.
    assert list(result.probes) == [8, 12, 14, 13]
    timing = trim.Timing()
    assert tester.now == pytest.approx(timing.first + timing.level + 4 * timing.code + timing.level)


def sample_environment(monkeypatch, tmp_path, seed, bw_volts=0.0, **fake):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, value)
    fakes = []

    def session(log, **_):
        fakes.append(FakeSession(linear_table(), ripple=0.0, settle=20e-9, bw_volts=bw_volts, **fake))
        return fakes[-1]

    monkeypatch.setattr(trim, "Session", session)
    return fakes


def test_mismatch_sample_stops_after_the_search(monkeypatch, tmp_path, capsys):
    fakes = sample_environment(monkeypatch, tmp_path, "3")
    assert trim.main([]) == 0
    fake = fakes[0]
    record = json.loads((tmp_path / "trim_record.json").read_text())
    assert record["seed"] == "3"
    assert record["hd3_dbc"] is None
    assert not any("vtone" in command for command in fake.commands)
    assert record["simulated_us"] == pytest.approx(fake.time[-1] * 1e6)
    assert record["simulated_us"] < 6.0
    assert record["print_step_ns"] == pytest.approx(trim.SAMPLE_STEP * 1e9)
    assert [command for command in fake.commands if command.startswith("tran")] == [f"tran {trim.SAMPLE_STEP:g} 4e-05"]
    assert record["gain_db"] == pytest.approx(linear_table()[record["code"]], abs=1e-3)
    assert record["offset_mv_at_code_8"] == pytest.approx(3.0 * 10 ** (linear_table()[8] / 20) / 10, rel=1e-3)
    printed = capsys.readouterr().out
    assert "hd3_dbc" not in printed and "gain_db = " in printed


def test_corner_run_reads_the_tone_at_the_trimmed_code(monkeypatch, tmp_path, capsys):
    fakes = sample_environment(monkeypatch, tmp_path, "")
    assert trim.main([]) == 0
    record = json.loads((tmp_path / "trim_record.json").read_text())
    assert record["hd3_dbc"] is not None
    assert [command for command in fakes[0].commands if command.startswith("tran")] == ["tran 1e-10 4e-05"]
    assert "hd3_dbc = " in capsys.readouterr().out


def test_tone_starts_at_zero_phase_where_it_is_switched_on():
    fake = FakeSession(linear_table(), ripple=0.0, settle=1e-9, third=0.01)
    tester = powered(fake)
    tester.step(8)
    start = tester.now
    tester.distortion(8, 0.025, 1e6)
    assert f"alter @vtonep[sin] = [ 0 0.025 1e+06 {start:.9g} ]" in fake.commands
    assert f"alter @vtonen[sin] = [ 0 -0.025 1e+06 {start:.9g} ]" in fake.commands
    time, source = numpy.array(fake.time), numpy.array(fake.input)
    after = (time > start + 0.5e-9) & (time < start + 5e-9)
    assert numpy.all(numpy.abs(source[after]) < 0.05 * 2 * 2 * math.pi * 1e6 * 5e-9 + 1e-12)


def test_both_channels_search_on_their_own_bw_level():
    table = linear_table()
    for bw, volts in ((0, 0.0), (1, 1.8)):
        fake = FakeSession(table, bw_volts=volts)
        tester = trim.PoweredTester(fake, 1.8, timing=trim.Timing(end=20e-6), bw=bw)
        result = trim.search(tester, table[5] + 0.7 * (table[6] - table[5]))
        assert result.code == 6
        assert "save outp outn inp inn bw" in fake.commands


@pytest.mark.parametrize("bw, volts", [(1, 0.0), (0, 1.8), (1, 1.2)])
def test_channel_read_back_wrong_fails(bw, volts):
    tester = trim.PoweredTester(FakeSession(linear_table(), bw_volts=volts), 1.8, timing=trim.Timing(end=20e-6), bw=bw)
    with pytest.raises(trim.TrimError, match="bw reads"):
        trim.search(tester, 20.0)


def test_garbled_channel_reading_fails():
    tester = trim.PoweredTester(FakeSession(linear_table(), bw_volts=float("nan")), 1.8, timing=trim.Timing(end=20e-6), bw=1)
    with pytest.raises(trim.TrimError, match="bw reads nan"):
        trim.search(tester, 20.0)


def test_1mhz_channel_run_doubles_its_times_and_reads_half_the_tone(monkeypatch, tmp_path, capsys):
    fakes = sample_environment(monkeypatch, tmp_path, "", bw_volts=1.8)
    assert trim.main(["--bw", "1"]) == 0
    fake = fakes[0]
    record = json.loads((tmp_path / "trim_record.json").read_text())
    assert record["bw"] == 1 and record["tone_hz"] == 0.5e6
    assert [command for command in fake.commands if command.startswith("tran")] == ["tran 1e-10 8e-05"]
    assert ".param bw=1" in (tmp_path / "trim.sp").read_text().splitlines()
    tone = [command for command in fake.commands if command.startswith("alter @vtonep")]
    assert len(tone) == 1 and " 500000 " in tone[0]
    # Search, then 2 us of settling and one 2 us period of the tone
    timing = trim.Timing()
    searched = record["simulated_us"] - 4.0
    assert searched >= 2 * (timing.first + timing.level) * 1e6 - 1e-6
    printed = capsys.readouterr().out
    for name in ("gain_1mhz_db", "code_1mhz", "hd3_1mhz_dbc", "offset_1mhz_mv"):
        assert f"{name} = " in printed
    assert "gain_db = " not in printed and "hd3_dbc = " not in printed
    assert record["gain_db"] == pytest.approx(linear_table()[record["code"]], abs=1e-3)


def test_1mhz_channel_run_on_a_part_left_in_the_2mhz_channel_fails(monkeypatch, tmp_path, capsys):
    sample_environment(monkeypatch, tmp_path, "", bw_volts=0.0)
    assert trim.main(["--bw", "1"]) == 1
    assert "bw reads 0.000 V" in capsys.readouterr().err
    assert not (tmp_path / "trim_record.json").exists()


def ramp(length, top=1.8):
    return lambda time: top * numpy.clip(time / length, 0.0, 1.0)


def test_search_from_a_supply_ramp_counts_from_its_end():
    table = linear_table()
    fake = FakeSession(table, supply=ramp(200e-9))
    tester = trim.PoweredTester(fake, 1.8, timing=trim.Timing(end=20e-6), ramp=200e-9)
    result = trim.search(tester, table[5] + 0.7 * (table[6] - table[5]))
    assert result.code == 6
    stops = [command for command in fake.commands if command.startswith("stop when")]
    assert stops[0] == f"stop when time ge {200e-9 + trim.Timing.first:.9g}"
    assert "save outp outn inp inn bw vdd" in fake.commands


@pytest.mark.parametrize("supply, seen", [(lambda time: numpy.full(len(time), 1.8), "1.800 V at time zero"),
                                          (ramp(200e-9, top=1.6), "1.600 V after"),
                                          (ramp(2e-6), "after"),
                                          (lambda time: numpy.full(len(time), math.nan), "nan")])
def test_search_without_the_ramp_it_counts_from_fails(supply, seen):
    tester = trim.PoweredTester(FakeSession(linear_table(), supply=supply), 1.8, timing=trim.Timing(end=20e-6), ramp=200e-9)
    with pytest.raises(trim.TrimError, match=f"vdd reads .*{re.escape(seen)}"):
        trim.search(tester, 20.0)


def test_ramp_length_reaches_the_deck(monkeypatch, tmp_path):
    fakes = sample_environment(monkeypatch, tmp_path, "", supply=ramp(200e-9))
    assert trim.main(["--ramp", "200e-9", "--no-tone"]) == 0
    lines = (tmp_path / "trim.sp").read_text().splitlines()
    assert ".param supply_ramp=2e-07" in lines and ".param bw=0" in lines
    record = json.loads((tmp_path / "trim_record.json").read_text())
    assert record["ramp_us"] == pytest.approx(0.2)
    assert f"stop when time ge {200e-9 + trim.Timing.first:.9g}" in fakes[0].commands
