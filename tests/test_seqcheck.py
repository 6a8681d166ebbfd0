import numpy
import pytest

from flarix import seqcheck
from test_stress import write_raw

VDD = 1.8


def record(order=(1, 2, 3, 4, 5, 6), overlap=0.0, glitch=None, stop=100e-9):
    """Clock edges every 5 ns from 1 ns, output order[k % 6] high through period k, 50 ps edges.

    overlap keeps each output high that long into the next period, and glitch = (output, time) lifts one
    output for 200 ps.
    """
    time = numpy.arange(0, stop, 10e-12)
    phase = numpy.mod(time - 1e-9, 5e-9)
    clock = numpy.where(time < 1e-9, 0.0, numpy.clip(numpy.minimum(phase, 2.6e-9 - phase) / 100e-12, 0, 1)) * VDD
    vectors = {"time": time, "v(clk)": clock, "v(vdd)": VDD + 0 * time}
    period = numpy.floor((time - 1e-9 - 0.3e-9) / 5e-9).astype(int)
    for output in range(1, 7):
        on = numpy.zeros(time.shape, dtype=bool)
        for k in range(-1, int(stop / 5e-9) + 1):
            if order[k % 6] == output:
                begin = 1.3e-9 + 5e-9 * k
                on |= (time >= begin) & (time < begin + 5e-9 + overlap)
        vectors[f"v(s{output})"] = numpy.where(period >= 0, on, False) * VDD
    if glitch:
        output, at = glitch
        vectors[f"v(s{output})"] = numpy.where((time >= at) & (time < at + 200e-12), VDD, vectors[f"v(s{output})"])
    return vectors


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


def test_short_missing_or_garbled_records_fail(tmp_path, capsys):
    with pytest.raises(seqcheck.SequenceError, match="fewer than"):
        seqcheck.check(record(stop=60e-9), 30e-9)
    vectors = record()
    del vectors["v(s3)"]
    with pytest.raises(Exception, match="node s3"):
        seqcheck.check(vectors, 30e-9)
    write_raw(tmp_path / "sequence.raw", record())
    assert seqcheck.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert (printed["periods"], printed["faults"]) == ("13", "0")
    whole = (tmp_path / "sequence.raw").read_bytes()
    (tmp_path / "sequence.raw").write_bytes(whole[:-100])
    assert seqcheck.main(["--folder", str(tmp_path)]) == 1
    assert "data bytes" in capsys.readouterr().err
    assert seqcheck.main(["--folder", str(tmp_path), "--raw", "none.raw"]) == 1
