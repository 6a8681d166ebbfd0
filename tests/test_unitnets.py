from pathlib import Path

import pytest

from flarix import unitnets

CASE = Path(__file__).parent / "cases" / "unitnets_core.spice"


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_known_wiring_of_each_unit():
    totals = unitnets.wiring(CASE.read_text())
    assert {net: round(farads * 1e15, 6) for net, farads in totals.items()} == {
        "unit0": 5.0, "unit1": 5.5, "unit2": 5.0, "unit3": 5.0, "unit4": 7.5, "unit5": 5.0}


def test_largest_and_spread_in_both_orders(tmp_path, capsys):
    assert unitnets.main(["--netlist", str(CASE)]) == 0
    first = figures(capsys.readouterr().out)
    assert first["unit_wiring_max_ff"] == pytest.approx(7.5)
    assert first["unit_wiring_spread_ff"] == pytest.approx(2.5)
    swapped = CASE.read_text().replace("unit4", "unitX").replace("unit0", "unit4").replace("unitX", "unit0")
    (tmp_path / "swapped.spice").write_text(swapped)
    assert unitnets.main(["--netlist", str(tmp_path / "swapped.spice")]) == 0
    second = figures(capsys.readouterr().out)
    assert second["unit0_ff"] == pytest.approx(7.5)
    assert second["unit_wiring_max_ff"] == pytest.approx(7.5)
    assert second["unit_wiring_spread_ff"] == pytest.approx(2.5)


def test_spice_numbers():
    assert unitnets.value("2.5f") == pytest.approx(2.5e-15)
    assert unitnets.value("1.2e-14") == pytest.approx(1.2e-14)
    assert unitnets.value("3meg") == pytest.approx(3e6)
    with pytest.raises(unitnets.NetlistError):
        unitnets.value("1.2x-15")


def test_garbled_value_fails(tmp_path, capsys):
    (tmp_path / "bad.spice").write_text(CASE.read_text().replace("5.5e-15", "5.5q-15"))
    assert unitnets.main(["--netlist", str(tmp_path / "bad.spice")]) == 1
    assert "not a SPICE number" in capsys.readouterr().err


def test_missing_unit_fails(tmp_path, capsys):
    (tmp_path / "short.spice").write_text(CASE.read_text().replace("X5 unit5", "X5 unitz"))
    assert unitnets.main(["--netlist", str(tmp_path / "short.spice")]) == 1
    assert "unit5" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert unitnets.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_netlist_without_the_core_fails(tmp_path, capsys):
    (tmp_path / "other.spice").write_text(CASE.read_text().replace("flarix_core", "flarix_gm"))
    assert unitnets.main(["--netlist", str(tmp_path / "other.spice")]) == 1
    assert "no subcircuit flarix_core" in capsys.readouterr().err
