import math

import pytest

from flarix import trim


class TableTester:
    """A tester whose part has a known gain in dB at every code, and an output offset."""

    def __init__(self, gains_db, offset=0.004, step_volts=0.01):
        self.gains_db, self.offset, self.step_volts, self.probed = gains_db, offset, step_volts, []

    def step(self, code):
        self.probed.append(code)
        gain = 10 ** (self.gains_db[code] / 20)
        return trim.StepReading(code, self.step_volts, -self.step_volts, gain * self.step_volts + self.offset, -gain * self.step_volts + self.offset)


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
    tester = TableTester(linear_table(), offset=-0.0032)
    result = trim.search(tester, 20.0)
    assert tester.probed[0] == 8
    assert result.offset_at_mid == pytest.approx(-0.0032)


def test_gain_reading_from_a_step():
    reading = trim.StepReading(3, 0.01, -0.01, 0.105, -0.095)
    assert reading.gain == pytest.approx(10.0)
    assert reading.gain_db == pytest.approx(20.0)
    assert reading.offset == pytest.approx(0.005)


def test_swapped_output_levels_fail():
    class Swapped(TableTester):
        def step(self, code):
            good = super().step(code)
            return trim.StepReading(code, good.input_high, good.input_low, good.output_low, good.output_high)

    with pytest.raises(trim.TrimError, match="not positive"):
        trim.search(Swapped(linear_table()), 20.0)


def test_not_a_number_reading_fails():
    class Broken(TableTester):
        def step(self, code):
            return trim.StepReading(code, 0.01, -0.01, math.nan, 0.0)

    with pytest.raises(trim.TrimError, match="finite"):
        trim.search(Broken(linear_table()), 20.0)


def test_garbled_ngspice_output_fails():
    text = "vin_high = 1.000e-02\nvin_low = -1.0e-02\nvout_high = 1.0e-01\nvout_low = 9.9x-02\n"
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.parse_step(8, text)


def test_missing_reading_fails():
    text = "vin_high = 1.000e-02\nvin_low = -1.0e-02\nvout_high = 1.0e-01\n"
    with pytest.raises(trim.TrimError, match="vout_low"):
        trim.parse_step(8, text)


def test_ngspice_output_is_read():
    text = "noise\nvin_high = 1.000e-02\nvin_low = -1.0e-02\nvout_high = 1.02e-01\nvout_low = -9.8e-02\n"
    reading = trim.parse_step(8, text)
    assert reading.gain == pytest.approx(10.0)
    assert reading.offset == pytest.approx(0.002)


def test_command_without_sign_off_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_ngspice_errors_are_told_from_warnings():
    log = "\n".join([
        "Warning: Dynamic gmin stepping failed",
        "Note: True gmin stepping completed",
        "vin_high = 1e-2",
        " meas tran vout_low avg output from=2.25u to=2.4u failed!",
        "Error: no such vector output",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-7",
    ])
    assert trim.ngspice_errors(log) == [
        "meas tran vout_low avg output from=2.25u to=2.4u failed!",
        "Error: no such vector output",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-7",
    ]
    assert trim.ngspice_errors("Warning: Dynamic gmin stepping failed\nvin_high = 1e-2\n") == []
