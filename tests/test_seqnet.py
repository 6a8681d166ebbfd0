import copy
import json
import os
from pathlib import Path

import pytest

from flarix import seqnet

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.fixture(scope="module")
def module():
    path = ROOT / "build/seq/flarix_seq.json"
    if not path.is_file():
        pytest.fail("build/seq/flarix_seq.json is missing: run make first")
    return json.loads(path.read_text())["modules"]["flarix_seq"]


def instance(instances, name):
    return next(nodes for each, _, nodes in instances if each == name)


def test_pins_follow_the_kit_order(module):
    instances, flops = seqnet.build(module, KIT)
    order = seqnet.read_kit_pins(KIT, {"sky130_fd_sc_hd__dfrtp_1"})["sky130_fd_sc_hd__dfrtp_1"]
    assert order == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert instance(instances, "xreg_s2") == ["clk", "s1", "sync2_q", "vss", "vss", "vdd", "vdd", "s2"]
    assert instance(instances, "xreg_sync1_q")[0] == "clk"
    assert set(flops) == {"s1", "s2", "s3", "s4", "s5", "s6", "sync1_q", "sync2_q"}


def test_state_ring_closes(module):
    instances, _ = seqnet.build(module, KIT)
    for bit in range(3, 7):
        assert instance(instances, f"xreg_s{bit}")[1] == f"s{bit - 1}"


def first_cell(module, kind):
    return next(name for name, cell in module["cells"].items() if cell["type"] == kind)


def test_constant_pin_fails(module):
    broken = copy.deepcopy(module)
    broken["cells"][first_cell(broken, "sky130_fd_sc_hd__dfrtp_1")]["connections"]["D"] = ["1"]
    with pytest.raises(seqnet.NetlistError, match="tied"):
        seqnet.build(broken, KIT)


def test_unconnected_pin_fails(module):
    broken = copy.deepcopy(module)
    del broken["cells"][first_cell(broken, "sky130_fd_sc_hd__dfrtp_1")]["connections"]["RESET_B"]
    with pytest.raises(seqnet.NetlistError, match="unconnected"):
        seqnet.build(broken, KIT)


def test_two_drivers_fail(module):
    broken = copy.deepcopy(module)
    names = [name for name, cell in broken["cells"].items() if cell["type"] == "sky130_fd_sc_hd__dfrtp_1"]
    broken["cells"][names[1]]["connections"]["Q"] = broken["cells"][names[0]]["connections"]["Q"]
    with pytest.raises(seqnet.NetlistError, match="drivers"):
        seqnet.build(broken, KIT)


def test_nodeset_selects_one_state(module, tmp_path):
    _, flops = seqnet.build(module, KIT)
    path = tmp_path / "nodeset.spice"
    seqnet.write_nodeset(path, "test", "xpath.xseq.", flops, "xpath.xgenerator.")
    text = path.read_text()
    assert ".nodeset v(xpath.xseq.xreg_s3.a_1108_47#)={state==3 ? vdd : 0}" in text
    assert ".nodeset v(xpath.xseq.xreg_s3.a_761_289#)={state==2 ? vdd : 0}" in text
    assert ".nodeset v(xpath.xgenerator.xslice3.en)={state==3 ? vdd : 0}" in text


def test_nodeset_holds_the_clamp_and_the_boost_off(module, tmp_path):
    _, flops = seqnet.build(module, KIT)
    path = tmp_path / "nodeset.spice"
    seqnet.write_nodeset(path, "test", "xpath.xseq.", flops, "xpath.xgenerator.", "xpath.xboost.")
    text = path.read_text()
    # slice 3 senses phase 2 through its clamp, so fbi is high only in state 2
    assert ".nodeset v(xpath.xgenerator.xslice3.fbi)={state==2 ? vdd : 0}" in text
    assert ".nodeset v(xpath.xboost.en)=0" in text
    assert ".nodeset v(xpath.xboost.req)={vdd}" in text
    # the rail is a port of the boost, so the nodeset must not name it inside the instance
    assert "xpath.xboost.rail" not in text


def test_nodeset_without_a_boost_names_none(module, tmp_path):
    _, flops = seqnet.build(module, KIT)
    path = tmp_path / "nodeset.spice"
    seqnet.write_nodeset(path, "test", "xpath.xseq.", flops, "xpath.xgenerator.")
    assert "xboost" not in path.read_text()


def test_boost_prefix_needs_a_dot(tmp_path, capsys):
    with pytest.raises(SystemExit):
        seqnet.main(["--json", str(ROOT / "build/seq/flarix_seq.json"), "--spice", str(tmp_path / "s.spice"),
                     "--nodeset", str(tmp_path / "n.spice"), "--boost-prefix", "xpath.xboost", "--cells", str(KIT)])
    assert "end with a dot" in capsys.readouterr().err


def test_boost_nodes_are_inner_nodes_of_the_boost():
    from flarix import stress
    subckts, _ = stress.parse([ROOT / "tests/cases/stress_deck.sp", ROOT / "spice/flarix_boost.spice"])
    boost = subckts["flarix_boost"]
    inner = {node for instance in boost.instances for node in instance.nodes} - set(boost.ports)
    assert set(seqnet.BOOST_NODES) <= inner
