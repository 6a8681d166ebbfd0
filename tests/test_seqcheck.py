import numpy
import pytest

from flarix import seqcheck
from test_stress import write_raw

VDD = 1.8


def record(order=(1, 2, 3, 4, 5, 6), overlap=0.0, glitch=None, stop=100e-9, clocks=1, suffix="", vectors=None):
    """Clock edges every 5 ns from 1 ns, output order[(k // clocks) % 6] high through period k, 50 ps edges.

    overlap keeps each output high that long into the next state, and glitch = (output, time) lifts one
    output for 200 ps. The outputs are named s1{suffix} to s6{suffix}, and added to vectors if given.
    """
    time = numpy.arange(0, stop, 10e-12)
    phase = numpy.mod(time - 1e-9, 5e-9)
    clock = numpy.where(time < 1e-9, 0.0, numpy.clip(numpy.minimum(phase, 2.6e-9 - phase) / 100e-12, 0, 1)) * VDD
    if vectors is None:
        vectors = {"time": time, "v(clk)": clock, "v(vdd)": VDD + 0 * time}
    period = numpy.floor((time - 1e-9 - 0.3e-9) / 5e-9).astype(int)
    for output in range(1, 7):
        on = numpy.zeros(time.shape, dtype=bool)
        for k in range(-1, int(stop / 5e-9 / clocks) + 1):
            if order[k % 6] == output:
                begin = 1.3e-9 + 5e-9 * clocks * k
                on |= (time >= begin) & (time < begin + 5e-9 * clocks + overlap)
        vectors[f"v(s{output}{suffix})"] = numpy.where(period >= 0, on, False) * VDD
    if glitch:
        output, at = glitch
        name = f"v(s{output}{suffix})"
        vectors[name] = numpy.where((time >= at) & (time < at + 200e-12), VDD, vectors[name])
    return vectors


def both_channels(stop=160e-9, order_1mhz=(1, 2, 3, 4, 5, 6), clocks_1mhz=2):
    vectors = record(stop=stop)
    return record(order=order_1mhz, stop=stop, clocks=clocks_1mhz, suffix="_1mhz", vectors=vectors)


SLOW = seqcheck.CHANNELS["1mhz"][0]


def test_outputs_in_turn_give_no_fault():
    periods, wrong, spells = seqcheck.check(record(), 30e-9)
    assert periods == 13
    assert (wrong, spells) == ([], [])


def test_neighbours_overlapping_at_each_edge_are_no_fault():
    periods, wrong, spells = seqcheck.check(record(overlap=0.2e-9), 30e-9)
    assert (periods, wrong, spells) == (13, [], [])


def test_two_outputs_swapped_are_found():
    periods, wrong, spells = seqcheck.check(record(order=(1, 3, 2, 4, 5, 6)), 30e-9)
    # s1 to s3, s3 to s2 and s2 to s4 are each out of turn, in every sequence
    assert len(wrong) == 6
    assert any("s3 after s1" in finding for finding in wrong)


def test_sequence_running_backwards_is_found():
    periods, wrong, spells = seqcheck.check(record(order=(6, 5, 4, 3, 2, 1)), 30e-9)
    assert len(wrong) == periods - 1


def test_non_neighbour_glitch_is_one_spell_and_a_neighbour_glitch_none():
    base = record()
    high = [n for n in range(1, 7) if base[f"v(s{n})"][numpy.searchsorted(base["time"], 52e-9)] > 1]
    assert len(high) == 1
    far = (high[0] + 2) % 6 + 1
    near = high[0] % 6 + 1
    _, wrong, spells = seqcheck.check(record(glitch=(far, 52e-9)), 30e-9)
    assert len(spells) == 1 and wrong == []
    _, wrong, spells = seqcheck.check(record(glitch=(near, 52e-9)), 30e-9)
    assert spells == [] and wrong == []


def test_outputs_in_turn_two_clocks_each_give_no_fault():
    periods, wrong, spells = seqcheck.check(record(stop=160e-9, clocks=2, suffix="_1mhz"), 30e-9, SLOW, 2)
    assert periods == 25
    assert (wrong, spells) == ([], [])


def test_states_of_one_clock_in_the_1mhz_channel_are_found():
    periods, wrong, spells = seqcheck.check(record(stop=160e-9, suffix="_1mhz"), 30e-9, SLOW, 2)
    # every state but the first, which the start may cut, and the last, still running, is one clock short
    assert len(wrong) == periods - 2
    assert all("for 1 periods, not 2" in finding for finding in wrong)


def test_states_of_two_clocks_in_the_2mhz_channel_are_found():
    periods, wrong, spells = seqcheck.check(record(stop=160e-9, clocks=2), 30e-9)
    assert len(wrong) == periods // 2
    assert all("for more than 1 periods" in finding for finding in wrong)


def test_states_of_three_clocks_in_the_1mhz_channel_are_found():
    periods, wrong, spells = seqcheck.check(record(stop=200e-9, clocks=3, suffix="_1mhz"), 30e-9, SLOW, 2)
    assert len(wrong) == periods // 3
    assert all("for more than 2 periods" in finding for finding in wrong)


def test_two_outputs_swapped_in_the_1mhz_channel_are_found():
    periods, wrong, spells = seqcheck.check(record(order=(1, 3, 2, 4, 5, 6), stop=160e-9, clocks=2, suffix="_1mhz"), 30e-9, SLOW, 2)
    assert any("s3_1mhz after s1_1mhz" in finding for finding in wrong)
    assert len(wrong) == 6


def test_each_channel_is_read_from_its_own_outputs(tmp_path, capsys):
    write_raw(tmp_path / "sequence.raw", both_channels())
    assert seqcheck.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert (printed["periods_2mhz"], printed["periods_1mhz"], printed["faults"]) == ("25", "25", "0")
    # The 1 MHz channel's outputs stepping at every clock are a fault there, and the same record
    # with the channels' clocks the other way round is a fault in both.
    write_raw(tmp_path / "sequence.raw", both_channels(clocks_1mhz=1))
    assert seqcheck.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["faults"]) == 23
    vectors = record(stop=160e-9, clocks=2)
    vectors = record(stop=160e-9, suffix="_1mhz", vectors=vectors)
    write_raw(tmp_path / "sequence.raw", vectors)
    assert seqcheck.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["faults"]) == 12 + 23


def test_short_missing_or_garbled_records_fail(tmp_path, capsys):
    with pytest.raises(seqcheck.SequenceError, match="fewer than"):
        seqcheck.check(record(stop=60e-9), 30e-9)
    vectors = record()
    del vectors["v(s3)"]
    with pytest.raises(Exception, match="node s3"):
        seqcheck.check(vectors, 30e-9)
    # a 1 MHz channel too short for twelve states of two clocks
    with pytest.raises(seqcheck.SequenceError, match="fewer than 24"):
        seqcheck.check(record(stop=120e-9, clocks=2, suffix="_1mhz"), 30e-9, SLOW, 2)
    # a record of the 2 MHz channel alone
    write_raw(tmp_path / "sequence.raw", record(stop=160e-9))
    assert seqcheck.main(["--folder", str(tmp_path)]) == 1
    assert "node s1_1mhz" in capsys.readouterr().err
    write_raw(tmp_path / "sequence.raw", both_channels())
    assert seqcheck.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert (printed["periods_2mhz"], printed["faults"]) == ("25", "0")
    whole = (tmp_path / "sequence.raw").read_bytes()
    (tmp_path / "sequence.raw").write_bytes(whole[:-100])
    assert seqcheck.main(["--folder", str(tmp_path)]) == 1
    assert "data bytes" in capsys.readouterr().err
    assert seqcheck.main(["--folder", str(tmp_path), "--raw", "none.raw"]) == 1
