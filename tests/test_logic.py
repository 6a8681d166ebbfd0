import stat

import pytest

from flarix import logic

BENCH_OUTPUT = """\
fail at 5650600 ps: count 010 and hold 0 sets outputs that are not neighbours (state 000101)
fail at 7001500 ps: 000100 lasted 1 clocks, begun with bw 1 (state 001000)
rotations = 250
register_values = 32
illegal_values = 8
watched_clocks = 2995
non_neighbour_cycles = 1
recovery_worst_clocks = 2
bw_changes = 18
phases_2mhz = 1228
phases_1mhz = 741
short_phases = 2
checks = 4308
failures = 3
benches/flarix_seq_bench.sv:368: $finish called at 15214000 (1ps)
"""

BENCH_VALUES = {"checks": 4308, "register_values": 32, "illegal_values": 8, "watched_clocks": 2995,
                "non_neighbour_cycles": 1, "bw_changes": 18, "phases_2mhz": 1228, "phases_1mhz": 741,
                "short_phases": 2, "failures": 3}

RESET_OUTPUT = """\
unknown at 31000 ps: PULSED s2 = x
powerup_unknowns = 6
reset_samples = 2184
reset_unknowns = 1
"""


def test_known_bench_summary():
    assert logic.summary(BENCH_OUTPUT, logic.BENCH_SUMMARY) == BENCH_VALUES


def test_summary_keeps_each_figure_apart():
    text = BENCH_OUTPUT.replace("non_neighbour_cycles = 1", "non_neighbour_cycles = 4").replace("failures = 3", "failures = 7")
    values = logic.summary(text, logic.BENCH_SUMMARY)
    assert (values["non_neighbour_cycles"], values["failures"]) == (4, 7)


def test_summary_keeps_the_channels_apart():
    text = BENCH_OUTPUT.replace("phases_2mhz = 1228", "phases_2mhz = 1500").replace("phases_1mhz = 741", "phases_1mhz = 600")
    values = logic.summary(text, logic.BENCH_SUMMARY)
    assert (values["phases_2mhz"], values["phases_1mhz"]) == (1500, 600)
    text = BENCH_OUTPUT.replace("phases_2mhz = 1228", "phases_2mhz = 1200").replace("phases_1mhz = 741", "phases_1mhz = 1400")
    values = logic.summary(text, logic.BENCH_SUMMARY)
    assert (values["phases_2mhz"], values["phases_1mhz"]) == (1200, 1400)


def test_known_reset_summary():
    values = logic.summary(RESET_OUTPUT, logic.RESET_SUMMARY)
    assert values == {"powerup_unknowns": 6, "reset_samples": 2184, "reset_unknowns": 1}


@pytest.mark.parametrize("text", [
    "",
    BENCH_OUTPUT.replace("failures = 3\n", ""),
    BENCH_OUTPUT.replace("failures = 3", "failures = three"),
    BENCH_OUTPUT.replace("failures = 3", "failures = -3"),
    BENCH_OUTPUT.replace("failures = 3", "failures = 3.5"),
    BENCH_OUTPUT + "failures = 0\n",
    BENCH_OUTPUT.replace("checks = 4308", "checks = 0"),
    BENCH_OUTPUT.replace("register_values = 32", "register_values = 16"),
    BENCH_OUTPUT.replace("illegal_values = 8", "illegal_values = 4"),
    BENCH_OUTPUT.replace("watched_clocks = 2995", "watched_clocks = 20"),
    BENCH_OUTPUT.replace("bw_changes = 18", "bw_changes = 9"),
    BENCH_OUTPUT.replace("phases_1mhz = 741\n", ""),
    BENCH_OUTPUT.replace("phases_1mhz = 741", "phases_1mhz = 250"),
    BENCH_OUTPUT.replace("phases_2mhz = 1228", "phases_2mhz = 500"),
    BENCH_OUTPUT.replace("short_phases = 2", "short_phases = two"),
    BENCH_OUTPUT + "short_phases = 0\n",
    BENCH_OUTPUT.replace("non_neighbour_cycles = 1\n", ""),
    BENCH_OUTPUT.replace("non_neighbour_cycles = 1", "non_neighbour_cycles = x"),
    BENCH_OUTPUT + "non_neighbour_cycles = 0\n",
])
def test_missing_or_garbled_bench_summary_fails(text):
    with pytest.raises(logic.LogicError):
        logic.summary(text, logic.BENCH_SUMMARY)


def test_reset_test_without_unknowns_at_power_up_fails():
    with pytest.raises(logic.LogicError):
        logic.summary(RESET_OUTPUT.replace("powerup_unknowns = 6", "powerup_unknowns = 0"), logic.RESET_SUMMARY)


def fake_tools(folder, vvp_output, vvp_exit=0):
    """An iverilog that writes an empty image and a vvp that prints the given text, in shell builtins alone."""
    folder.mkdir()
    scripts = {
        "iverilog": 'while [ $# -gt 0 ]; do if [ "$1" = -o ]; then : > "$2"; fi; shift; done\n',
        "vvp": f"printf '%s' '{vvp_output}'\nexit {vvp_exit}\n",
    }
    for name, body in scripts.items():
        path = folder / name
        path.write_text("#!/bin/sh\n" + body)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(folder)


def run_main(monkeypatch, tmp_path, path):
    monkeypatch.setenv("PATH", path)
    return logic.main(["--work", str(tmp_path / "work"), "--netlist", "rtl"])


def test_missing_simulator_fails(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    assert run_main(monkeypatch, tmp_path, str(tmp_path / "empty")) != 0


def test_silent_run_fails(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, fake_tools(tmp_path / "tools", "")) != 0
    assert "failures =" not in capsys.readouterr().out


def test_run_that_ends_early_fails(monkeypatch, tmp_path, capsys):
    output = "rotations = 250\nbench stopped by its watchdog after 20000 clocks\n"
    assert run_main(monkeypatch, tmp_path, fake_tools(tmp_path / "tools", output, vvp_exit=1)) != 0
    assert "failures =" not in capsys.readouterr().out


def test_good_run_prints_both_figures(monkeypatch, tmp_path, capsys):
    path = fake_tools(tmp_path / "tools", BENCH_OUTPUT + RESET_OUTPUT)
    assert run_main(monkeypatch, tmp_path, path) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert "failures = 3" in lines
    assert "1 clocks with outputs that are not neighbours" in out
    assert "1228 phases with bw low and 741 with bw high, 2 shorter than their channel's" in out
    assert "reset_unknowns = 1" in lines
