import pytest

from flarix import flow

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 1.
"""

ROUTE_REPORT = """\
violation type: Short
	srcs: net:s1 net:s2
	bbox = ( 10.1, 12.4 ) - ( 10.3, 12.6 ) on Layer met1
violation type: Metal Spacing
	srcs: net:s3 net:VSS
	bbox = ( 20.1, 22.4 ) - ( 20.3, 22.6 ) on Layer met2
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.2</name></category></categories>
 <cells><cell><name>flarix_seq</name></cell></cells>
 <items>
  <item><category>m1.2</category><cell>flarix_seq</cell><values><value>box: (0,0;1,1)</value></values></item>
  <item><category>m1.2</category><cell>flarix_seq</cell><values><value>box: (2,2;3,3)</value></values></item>
  <item><category>m1.2</category><cell>flarix_seq</cell><values><value>box: (4,4;5,5)</value></values></item>
 </items>
</report-database>
"""

STA_OUTPUT = """\
worst slack max 2.2323
flow_sta corner slow
flow_sta setup_ns 2.2323
flow_sta hold_ns -0.0412
flow_sta endpoints 23
flow_sta max_slew 0
flow_sta max_capacitance 2
flow_sta antenna_nets 1
"""


def test_route_violations_take_the_last_count():
    assert flow.route_violations(ROUTE_LOG, "") == 1


def test_route_violations_count_the_final_report():
    assert flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_klayout_items_are_counted():
    assert flow.klayout_violations(LYRDB) == 3


def test_clean_klayout_report():
    assert flow.klayout_violations(LYRDB.split(" <items>")[0] + " <items>\n </items>\n</report-database>\n") == 0


@pytest.mark.parametrize("text", ["", LYRDB[:200], LYRDB.replace("items>", "things>")])
def test_garbled_klayout_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(text)


def test_known_timing_figures():
    figures = flow.sta_figures(STA_OUTPUT)
    assert figures == {"setup_ns": 2.2323, "hold_ns": -0.0412, "endpoints": 23, "max_slew": 0, "max_capacitance": 2, "antenna_nets": 1}
    assert flow.worst_slack(figures) == pytest.approx(-0.0412)


@pytest.mark.parametrize("setup, hold", [(0.31, 0.12), (0.12, 0.31), (-0.2, 0.5), (0.5, -0.2)])
def test_worst_slack_is_the_lower_in_either_order(setup, hold):
    assert flow.worst_slack({"setup_ns": setup, "hold_ns": hold}) == min(setup, hold)


@pytest.mark.parametrize("text", [
    "",
    STA_OUTPUT.replace("flow_sta hold_ns -0.0412\n", ""),
    STA_OUTPUT.replace("hold_ns -0.0412", "hold_ns INF"),
    STA_OUTPUT.replace("hold_ns -0.0412", "hold_ns 1e+30"),
    STA_OUTPUT.replace("hold_ns -0.0412", "hold_ns 100000000000000000000.0000"),
    STA_OUTPUT.replace("endpoints 23", "endpoints 0"),
    STA_OUTPUT + "flow_sta setup_ns 1.0\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text)


def test_missing_tools_fail(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert flow.main(["--work", str(tmp_path / "work")]) != 0


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main(["--work", str(tmp_path / "work")]) != 0


def small_gds(path, pin=True, label=True):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(70, 20)).insert(db.Box(460, 31470, 13260, 31770))
    if pin:
        top.shapes(layout.layer(70, 16)).insert(db.Box(0, 31470, 800, 31770))
    if label:
        top.shapes(layout.layer(70, 5)).insert(db.Text("clk", db.Trans(400, 31620)))
    layout.write(str(path))


def test_pin_shapes_are_drawn_in_their_metal(tmp_path):
    import klayout.db as db
    small_gds(tmp_path / "final.gds")
    name, copied = flow.block_layout(tmp_path / "final.gds", tmp_path / "out" / "block.gds")
    assert (name, copied) == ("block", 1)
    layout = db.Layout()
    layout.read(str(tmp_path / "out" / "block.gds"))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(70, 20)))
    # the label at x = 0.4 um now sits on met3, which reaches the routed wire
    assert metal.merged().count() == 1
    assert metal.interacting(db.Region(db.Box(390, 31610, 410, 31630))).count() == 1


def test_layout_without_pins_or_file_fails(tmp_path):
    small_gds(tmp_path / "bare.gds", pin=False)
    with pytest.raises(flow.FlowError, match="0 pin shapes"):
        flow.block_layout(tmp_path / "bare.gds", tmp_path / "out.gds")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.block_layout(tmp_path / "none.gds", tmp_path / "out.gds")
