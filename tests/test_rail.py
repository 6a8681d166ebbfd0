from pathlib import Path

import numpy
import pytest

from flarix import post, rail
from flarix.measure import MeasureError
from test_stress import write_raw

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "rail_deck.sp"
CELLS = ["pump", "line"]


def test_wells_are_the_devices_whose_body_is_the_rail():
    wells = rail.well_devices([DECK], CELLS, "rail")
    by_path = {device.path: device for device in wells}
    assert set(by_path) == {"xpump.xkeep", "xpump.xpass", "xpump.xiso", "xline.xdrive"}
    assert (by_path["xpump.xkeep"].source, by_path["xpump.xkeep"].drain) == ("vdd", "rail")
    assert by_path["xpump.xpass"].source == "xpump.fly"
    assert by_path["xpump.xiso"].model == "sky130_fd_pr__nfet_01v8"


def test_no_well_on_the_node_fails():
    with pytest.raises(MeasureError, match="body on"):
        rail.well_devices([DECK], CELLS, "vdd")
    with pytest.raises(MeasureError, match="not defined"):
        rail.well_devices([DECK], ["nokit_cell"], "rail")


def records(fly=0.0, sub=0.0, vdd_rail=0.0):
    """Rail at 2 V; the pfet's source above it by fly, the nfet's source below it by sub, vdd below it by vdd_rail."""
    time = numpy.linspace(0, 1e-6, 1001)
    bump = numpy.exp(-((time - 0.5e-6) / 20e-9) ** 2)
    level = 2.0 + 0 * time
    return {
        "time": time,
        "v(rail)": level,
        "v(vdd)": level - vdd_rail * bump,
        "v(xpump.fly)": level + fly * bump,
        "v(xpump.sub)": level - sub * bump,
        "v(xpump.iso)": level,
        "v(ph)": 0.5 + 0 * time,
    }


def test_forward_bias_of_a_pfet_source_is_found_with_its_time():
    worst = rail.well_forward(rail.well_devices([DECK], CELLS, "rail"), records(fly=0.3, sub=0.1))
    assert worst.value == pytest.approx(0.3, abs=1e-6)
    assert worst.where == "source of xpump.xpass"
    assert worst.time == pytest.approx(0.5e-6, abs=2e-9)


def test_forward_bias_of_an_nfet_source_in_either_order():
    wells = rail.well_devices([DECK], CELLS, "rail")
    for order in (wells, wells[::-1]):
        worst = rail.well_forward(order, records(fly=0.1, sub=0.25))
        assert worst.value == pytest.approx(0.25, abs=1e-6)
        assert worst.where == "source of xpump.xiso"
    for order in (wells, wells[::-1]):
        assert rail.well_forward(order, records(fly=0.25, sub=0.1)).where == "source of xpump.xpass"


def test_keeper_source_counts_when_vdd_stands_above_the_rail():
    worst = rail.well_forward(rail.well_devices([DECK], CELLS, "rail"), records(vdd_rail=-0.35))
    assert worst.value == pytest.approx(0.35, abs=1e-6)
    assert worst.where == "source of xpump.xkeep"


def test_reverse_bias_is_not_forward():
    worst = rail.well_forward(rail.well_devices([DECK], CELLS, "rail"), records(fly=-0.5, sub=-0.5, vdd_rail=0.5))
    assert worst.value == pytest.approx(0.0, abs=1e-6)


def test_missing_node_fails():
    vectors = records()
    del vectors["v(xpump.fly)"]
    with pytest.raises(Exception, match="xpump.fly"):
        rail.well_forward(rail.well_devices([DECK], CELLS, "rail"), vectors)


def ramp(enable_at=500e-9, fall_at=None, final=1.8, rail_peak=0.6, rail_at=700e-9):
    time = numpy.linspace(0, 1.2e-6, 12001)
    vdd = final * numpy.clip(time / 200e-9, 0, 1)
    enable = numpy.where(time >= enable_at, vdd, 0.0)
    if fall_at is not None:
        enable = numpy.where((time >= fall_at) & (time < enable_at), vdd, enable)
        enable = numpy.where(time >= enable_at + 100e-9, vdd, enable)
        enable = numpy.where((time >= enable_at) & (time < enable_at + 100e-9), 0.0, enable)
    extra = rail_peak * numpy.exp(-((time - rail_at) / 30e-9) ** 2)
    return {"time": time, "v(vdd)": vdd, "v(en)": enable, "v(rail)": vdd + extra}


def test_enable_time_counts_from_the_ramp_end():
    assert rail.ramp_end(ramp()) == pytest.approx(200e-9, abs=0.2e-9)
    delay, rises = rail.enable_time(ramp(enable_at=500e-9), "en")
    assert delay == pytest.approx(300e-9, abs=0.2e-9) and rises == 1
    assert rail.enable_time(ramp(enable_at=350e-9), "en")[0] == pytest.approx(150e-9, abs=0.2e-9)


def test_enable_time_takes_the_last_rise_and_counts_the_first():
    # high from 400 ns, low from 500 ns, high again from 600 ns
    delay, rises = rail.enable_time(ramp(enable_at=500e-9, fall_at=400e-9), "en")
    assert delay == pytest.approx(400e-9, abs=0.2e-9)
    assert rises == 2


def test_enable_that_never_rises_or_ends_low_fails():
    with pytest.raises(MeasureError, match="ends low"):
        rail.enable_time(ramp(enable_at=2e-6), "en")
    vectors = ramp()
    vectors["v(en)"] = vectors["v(vdd)"].copy()
    with pytest.raises(MeasureError, match="never rises"):
        rail.enable_time(vectors, "en")
    with pytest.raises(Exception, match="enable"):
        rail.enable_time(ramp(), "enable")


def test_enable_during_the_ramp_counts_negative_and_noise_at_low_supply_is_ignored():
    vectors = ramp(enable_at=150e-9)
    vectors["v(en)"][:200] = vectors["v(vdd)"][:200]
    delay, rises = rail.enable_time(vectors, "en")
    assert delay == pytest.approx(-50e-9, abs=0.2e-9) and rises == 1


def test_rail_above_vdd_has_its_sign_and_size():
    worst = rail.rail_above(ramp(rail_peak=0.6, rail_at=700e-9), "rail")
    assert worst.value == pytest.approx(0.6, abs=1e-4)
    assert worst.time == pytest.approx(700e-9, abs=0.2e-9)
    assert rail.rail_above(ramp(rail_peak=-0.3), "rail").value == pytest.approx(0.0, abs=1e-9)


def test_garbled_time_fails():
    vectors = ramp()
    vectors["time"] = vectors["time"][::-1].copy()
    with pytest.raises(MeasureError, match="backwards"):
        rail.rail_above(vectors, "rail")
    del vectors["time"]
    with pytest.raises(MeasureError, match="no time"):
        rail.rail_above(vectors, "rail")


def test_rail_post_prints_each_record(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    vectors = ramp(enable_at=500e-9, rail_peak=0.7)
    vectors["v(rail)"] = vectors["v(vdd)"] + 0.1
    for name in ("v(xpump.sub)", "v(xpump.iso)"):
        vectors[name] = vectors["v(rail)"]
    vectors["v(ph)"] = vectors["v(rail)"] - 0.5
    vectors["v(xpump.fly)"] = vectors["v(rail)"] + 0.2
    write_raw(tmp_path / "r_code0.raw", vectors)
    vectors["v(en)"] = ramp(enable_at=600e-9)["v(en)"]
    vectors["v(xpump.fly)"] = vectors["v(rail)"] + 0.05
    write_raw(tmp_path / "r_code15.raw", vectors)
    code = post.main(["--folder", str(tmp_path), "rail", "--raw", "r_code*.raw", "--rail", "rail", "--enable", "en",
                      "--figures", "enable", "well", "above", "--well-cells", *CELLS])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    assert figures["enable_ns"] == [pytest.approx(300, abs=0.3), pytest.approx(400, abs=0.3)]
    assert figures["enable_rises"] == [1, 1]
    assert figures["well_forward_v"] == [pytest.approx(0.2, abs=1e-4), pytest.approx(0.05, abs=1e-4)]
    assert figures["rail_above_vdd_v"] == [pytest.approx(0.1, abs=1e-4), pytest.approx(0.1, abs=1e-4)]


def test_rail_post_without_records_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    assert post.main(["--folder", str(tmp_path), "rail", "--rail", "rail", "--figures", "above"]) == 1
    assert "no record" in capsys.readouterr().err


def outputs(common, ripple=0.02, differential=0.1, stop=1.2e-6):
    """Outputs whose common mode settles to common with the ADC's 10 MHz ripple on it, and a differential
    level that the common mode must not see."""
    time = numpy.linspace(0, stop, 12001)
    level = common + (0.9 - common) * numpy.exp(-time / 100e-9) + ripple * numpy.sin(2 * numpy.pi * 10e6 * time)
    return {"time": time, "v(outp)": level + differential / 2, "v(outn)": level - differential / 2}


def test_common_mode_at_the_end_with_its_sign_through_the_ripple():
    assert rail.common_end(outputs(0.8836)) == pytest.approx(-0.0164, abs=1e-5)
    assert rail.common_end(outputs(0.9138)) == pytest.approx(0.0138, abs=1e-5)


def test_common_mode_reads_the_last_period_only():
    vectors = outputs(0.9, ripple=0.0)
    late = vectors["time"] > 1.1e-6
    vectors["v(outp)"][late] += 0.04
    assert rail.common_end(vectors) == pytest.approx(0.02, abs=2e-4)


def test_common_mode_of_a_record_shorter_than_a_period_or_without_an_output_fails():
    vectors = outputs(0.9, stop=50e-9)
    with pytest.raises(MeasureError, match="less than"):
        rail.common_end(vectors)
    vectors = outputs(0.9)
    del vectors["v(outn)"]
    with pytest.raises(Exception, match="outn"):
        rail.common_end(vectors)


def test_rail_post_prints_the_common_mode_distance(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    write_raw(tmp_path / "enable.raw", outputs(0.8836))
    code = post.main(["--folder", str(tmp_path), "rail", "--raw", "enable.raw", "--rail", "rail", "--figures", "common"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    assert float(figures["cm_end_mv"]) == pytest.approx(-16.4, abs=0.01)
    assert float(figures["cm_end_error_mv"]) == pytest.approx(16.4, abs=0.01)


def test_rail_post_with_a_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    (tmp_path / "cells.spice").write_text("* nothing more\n")
    (tmp_path / "enable.raw").write_text("Title: test\nNo. Variables: two\n")
    assert post.main(["--folder", str(tmp_path), "rail", "--raw", "enable.raw", "--rail", "rail", "--figures", "common"]) == 1
