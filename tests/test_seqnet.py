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
