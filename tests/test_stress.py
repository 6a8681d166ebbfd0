from pathlib import Path

import numpy
import pytest

from flarix import post, stress

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "stress_deck.sp"


def write_raw(path, vectors, ascii=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    data = numpy.column_stack([numpy.asarray(vectors[name], dtype=float) for name in names])
    if ascii:
        body = "".join(f" {k}" + "".join(f"\t{value:.12e}\n" for value in row) for k, row in enumerate(data))
        path.write_text("\n".join(header + ["Values:"]) + "\n" + body)
    else:
        path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + data.astype("<f8").tobytes())


def test_devices_inside_the_cells_with_simulator_node_names():
    found, scopes, _ = stress.devices([DECK], ["drive", "switch"])
    assert scopes == [("xdrive", "drive"), ("xwrap.xsw", "switch")]
    by_path = {device.path: device for device in found}
    assert set(by_path) == {"xdrive.xn", "xdrive.xb", "xwrap.xsw.xn", "xwrap.xsw.xp"}
    assert by_path["xdrive.xn"].drain == "line" and by_path["xdrive.xn"].gate == "in"
    assert by_path["xdrive.xn"].source == "0"
    assert (by_path["xwrap.xsw.xn"].drain, by_path["xwrap.xsw.xn"].source) == ("xwrap.a", "xwrap.b")
    assert by_path["xwrap.xsw.xn"].cell == "switch"
    assert by_path["xwrap.xsw.xp"].body == "vdd"


def test_save_lines_and_ammeters():
    found, _, _ = stress.devices([DECK], ["switch"])
    lines = stress.save_lines(found, stress.ammeter_names([DECK], "wrap"))
    assert ".save v(xwrap.a)" in lines and ".save v(line)" in lines
    assert ".save v(0)" not in lines
    assert lines[-2:] == [".save i(v.xwrap.va)", ".save i(v.xwrap.vb)"]


def test_unknown_cell_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxone a b missing\n.end\n")
    with pytest.raises(stress.StressError, match="not defined"):
        stress.devices([deck, DECK], ["switch"])


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxone a b c switch\n.end\n")
    with pytest.raises(stress.StressError, match="ports"):
        stress.devices([deck, DECK], ["switch"])


def test_two_different_copies_fail_and_equal_copies_pass(tmp_path):
    same = tmp_path / "same.spice"
    same.write_text(".subckt switch a b on onb vdd vss\nxn a on b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15\n"
                    "xp a onb b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15\n.ends\n")
    stress.devices([DECK, same], ["switch"])
    other = tmp_path / "other.spice"
    other.write_text(".subckt switch a b on onb vdd vss\nxn a on b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n.ends\n")
    with pytest.raises(stress.StressError, match="differently"):
        stress.devices([DECK, other], ["switch"])


def signals():
    time = numpy.linspace(0, 10e-9, 1001)
    bump = lambda at, height: height * numpy.exp(-((time - at) / 0.2e-9) ** 2)
    return {
        "time": time,
        "v(in)": 0.1 + bump(2e-9, 1.9),            # xdrive.xn gate against its grounded source, 2.0 V at 2 ns
        "v(line)": 0.2 + bump(5e-9, 1.0),
        "v(lineb)": 1.8 - bump(7e-9, 1.8),         # xdrive.xb drain 1.8 V below its source at 7 ns
        "v(vdd)": 1.8 + 0 * time,
        "v(xwrap.a)": 0.9 + 0 * time,
        "v(xwrap.b)": 0.91 - bump(8e-9, 0.6),
    }


def test_worst_stress_is_found_with_its_pair_and_time():
    found, _, _ = stress.devices([DECK], ["drive", "switch"])
    worst, body = stress.measure(found, signals(), "switch")
    assert (worst.device, worst.pair) == ("xdrive.xn", "gs")
    assert worst.value == pytest.approx(2.0, abs=1e-6)
    assert worst.time == pytest.approx(2e-9)
    # gate-to-body of the switch's pfet, its gate at 0 V against a body at vdd, kept apart
    assert (body.device, body.value, body.time) == ("xwrap.xsw.xp", pytest.approx(1.8, abs=1e-6), pytest.approx(7e-9))


def test_worst_does_not_depend_on_device_order():
    found, _, _ = stress.devices([DECK], ["drive", "switch"])
    for height, expected in ((1.9, ("xdrive.xn", "gs", 2.0)), (0.5, ("xdrive.xb", "ds", 1.8))):
        vectors = signals()
        vectors["v(in)"] = 0.1 + height * numpy.exp(-((vectors["time"] - 2e-9) / 0.2e-9) ** 2)
        first, _ = stress.measure(found, vectors, "switch")
        second, _ = stress.measure(list(reversed(found)), vectors, "switch")
        assert first == second
        assert (first.device, first.pair) == expected[:2]
        assert first.value == pytest.approx(expected[2], abs=1e-6)


def test_a_negative_difference_counts_by_its_size():
    found, _, _ = stress.devices([DECK], ["drive"])
    vectors = signals()
    vectors["v(in)"] = -1.9 + 0 * vectors["time"]
    worst, _ = stress.measure(found, vectors)
    assert worst.value == pytest.approx(1.9 + 1.2, abs=1e-6)   # gate -1.9 against the line's peak of 1.2


def test_missing_node_fails():
    found, _, _ = stress.devices([DECK], ["drive"])
    vectors = signals()
    del vectors["v(line)"]
    with pytest.raises(stress.StressError, match="node line"):
        stress.measure(found, vectors)


@pytest.mark.parametrize("ascii", [False, True])
def test_raw_round_trip(tmp_path, ascii):
    vectors = {"time": numpy.array([0.0, 1e-9, 2e-9]), "v(a)": numpy.array([0.5, -0.25, 1.75])}
    write_raw(tmp_path / "r.raw", vectors, ascii=ascii)
    read = stress.read_raw(tmp_path / "r.raw")
    assert list(read) == ["time", "v(a)"]
    assert numpy.array_equal(read["v(a)"], vectors["v(a)"])


def test_truncated_and_headless_raw_fail(tmp_path):
    vectors = {"time": numpy.linspace(0, 1e-9, 50), "v(a)": numpy.zeros(50)}
    write_raw(tmp_path / "r.raw", vectors)
    whole = (tmp_path / "r.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[:-16])
    with pytest.raises(stress.StressError, match="data bytes"):
        stress.read_raw(tmp_path / "cut.raw")
    (tmp_path / "bare.raw").write_bytes(whole[whole.index(b"Binary:"):])
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "bare.raw")
    with pytest.raises(stress.StressError, match="no such record"):
        stress.read_raw(tmp_path / "none.raw")


def phases(resistances, fall_early=False, current_off=False):
    """A line turning on at 5, 15 and 25 ns for 4.5 ns, with the probe's switch at the given resistances."""
    time = numpy.linspace(0, 32e-9, 6401)
    line = numpy.zeros_like(time)
    current = numpy.zeros_like(time)
    for start, ohms in zip((5e-9, 15e-9, 25e-9), resistances):
        stop = start + (2.8e-9 if fall_early else 4.5e-9)
        on = (time >= start) & (time < stop)
        line[on] = 2.2
        current[on] = 0 if current_off else -0.01 / ohms
    return {"time": time, "v(ph1)": line, "i(v.xprobe.vb)": current,
            "v(xprobe.a)": 0.9 + 0 * time, "v(xprobe.b)": 0.91 + 0 * time}


def test_on_resistance_takes_the_worst_phase_in_either_order():
    for order in ((800.0, 1400.0, 1000.0), (1400.0, 800.0, 1000.0)):
        value, count = post.on_resistance(phases(order), "xprobe", "ph1", 1e-9, 2.5e-9, 1e-9)
        assert count == 3
        assert value == pytest.approx(1400.0, rel=1e-3)


def test_on_resistance_skips_phases_before_the_start():
    value, count = post.on_resistance(phases((1400.0, 800.0, 900.0)), "xprobe", "ph1", 10e-9, 2.5e-9, 1e-9)
    assert count == 2
    assert value == pytest.approx(900.0, rel=1e-3)


def test_on_resistance_fails_on_a_short_phase_or_an_open_switch():
    with pytest.raises(Exception, match="falls before"):
        post.on_resistance(phases((800.0, 900.0, 1000.0), fall_early=True), "xprobe", "ph1", 1e-9, 2.5e-9, 1e-9)
    with pytest.raises(Exception, match="no current"):
        post.on_resistance(phases((800.0, 900.0, 1000.0), current_off=True), "xprobe", "ph1", 1e-9, 2.5e-9, 1e-9)


def test_stress_post_prints_each_record(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    vectors = signals()
    vectors["v(line)"] = boosted_line(vectors["time"])
    vectors["v(in)"] = 0.1 + 2.9 * numpy.exp(-((vectors["time"] - 2e-9) / 0.2e-9) ** 2)
    write_raw(tmp_path / "a_code0.raw", vectors)
    vectors["v(in)"] = 0.1 + 0 * vectors["time"]
    vectors["v(xwrap.a)"] = -0.5 + 0 * vectors["time"]
    write_raw(tmp_path / "a_code15.raw", vectors)
    code = post.main(["--folder", str(tmp_path), "stress", "--raw", "a_code*.raw", "--cells", "drive", "switch",
                      "--switch-cell", "switch", "--boosted", "line"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    values = [float(line.split("=")[1]) for line in captured.out.splitlines() if line.startswith("stress_max_v =")]
    assert values == [pytest.approx(3.0, abs=1e-3), pytest.approx(2.8, abs=1e-3)]
    boost = [float(line.split("=")[1]) for line in captured.out.splitlines() if line.startswith("stress_boost_max_v =")]
    assert boost == [pytest.approx(2.3, abs=1e-3), pytest.approx(2.8, abs=1e-3)]


def boosted_line(time):
    """A line boosted to 2.3 V at 5 ns, above the 1.8 V supply only between about 4.93 and 5.07 ns."""
    return 0.2 + 2.1 * numpy.exp(-((time - 5e-9) / 0.2e-9) ** 2)


def test_boosted_stress_counts_only_instants_above_vdd():
    found, _, _ = stress.devices([DECK], ["drive", "switch"])
    vectors = signals()
    vectors["v(in)"] = 0.1 + 2.9 * numpy.exp(-((vectors["time"] - 2e-9) / 0.2e-9) ** 2)
    vectors["v(line)"] = boosted_line(vectors["time"])
    whole, _ = stress.measure(found, vectors, "switch")
    # 3.0 V from gate to source at 2 ns, while the line on its drain sits at 0.2 V, below vdd
    assert (whole.device, whole.pair, whole.value) == ("xdrive.xn", "gs", pytest.approx(3.0, abs=1e-6))
    boost = stress.boosted(found, vectors, ["line"])
    # the line itself at its 2.3 V peak, drain to source of the same device
    assert (boost.device, boost.pair) == ("xdrive.xn", "ds")
    assert boost.value == pytest.approx(2.3, abs=1e-6)
    assert boost.time == pytest.approx(5e-9)


def test_boosted_stress_of_a_device_whose_line_stays_below_vdd_is_not_read():
    found, _, _ = stress.devices([DECK], ["drive", "switch"])
    vectors = signals()
    vectors["v(line)"] = boosted_line(vectors["time"])
    # the switch's pfet has its gate on lineb, whose 1.8 V drop at 7 ns never stands above vdd
    vectors["v(lineb)"] = 1.7 - 1.7 * numpy.exp(-((vectors["time"] - 7e-9) / 0.2e-9) ** 2)
    vectors["v(xwrap.b)"] = 0.91 - 1.5 * numpy.exp(-((vectors["time"] - 7e-9) / 0.2e-9) ** 2)
    boost = stress.boosted(found, vectors, ["line", "lineb"])
    assert boost.value == pytest.approx(2.3, abs=1e-6) and boost.time == pytest.approx(5e-9)
    with pytest.raises(stress.StressError, match="above vdd"):
        stress.boosted(found, vectors, ["lineb"])


def test_boosted_stress_takes_the_worst_device_in_either_order():
    found, _, _ = stress.devices([DECK], ["drive", "switch"])
    for offset, expected in ((0.9, ("xdrive.xn", "ds", 2.3)), (-0.5, ("xwrap.xsw.xn", "gd", 2.8))):
        vectors = signals()
        vectors["v(line)"] = boosted_line(vectors["time"])
        vectors["v(xwrap.a)"] = offset + 0 * vectors["time"]
        first = stress.boosted(found, vectors, ["line"])
        second = stress.boosted(list(reversed(found)), vectors, ["line"])
        assert first == second
        assert (first.device, first.pair) == expected[:2]
        assert first.value == pytest.approx(expected[2], abs=1e-6)


def test_boosted_stress_fails_without_its_lines_or_supply():
    found, _, _ = stress.devices([DECK], ["drive", "switch"])
    vectors = signals()
    vectors["v(line)"] = boosted_line(vectors["time"])
    with pytest.raises(stress.StressError, match="no thin-oxide device"):
        stress.boosted(found, vectors, ["nowhere"])
    with pytest.raises(stress.StressError, match="node vdd"):
        stress.boosted(found, {k: v for k, v in vectors.items() if k != "v(vdd)"}, ["line"])
    with pytest.raises(stress.StressError, match="no boosted line"):
        stress.boosted(found, vectors, [])


def test_boosted_stress_post_on_a_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    vectors = signals()
    vectors["v(line)"] = boosted_line(vectors["time"])
    write_raw(tmp_path / "a.raw", vectors)
    whole = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(whole[:-40])
    arguments = ["--folder", str(tmp_path), "stress", "--raw", "a.raw", "--cells", "drive", "switch",
                 "--switch-cell", "switch", "--boosted", "line"]
    assert post.main(arguments) == 1
    assert "data bytes" in capsys.readouterr().err
    write_raw(tmp_path / "a.raw", vectors)
    assert post.main(arguments) == 0
    assert post.main(arguments[:-2] + ["--boosted", "missing"]) == 1
    assert "no thin-oxide device" in capsys.readouterr().err


def test_stress_post_without_records_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    assert post.main(["--folder", str(tmp_path), "stress", "--cells", "switch", "--switch-cell", "switch"]) == 1
    assert "no record" in capsys.readouterr().err


def test_rail_post_asking_for_stress_without_boosted_lines_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    vectors = signals()
    vectors["v(rail)"] = vectors["v(vdd)"] + 0.1
    write_raw(tmp_path / "r.raw", vectors)
    assert post.main(["--folder", str(tmp_path), "rail", "--raw", "r.raw", "--rail", "rail", "--figures", "above",
                      "--cells", "drive", "switch", "--switch-cell", "switch"]) == 1
    assert "--boosted" in capsys.readouterr().err
