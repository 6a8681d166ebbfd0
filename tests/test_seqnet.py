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
    pins = instance(instances, "xreg_count_q_2")
    assert pins[0] == "clk" and pins[2:] == ["sync2_q", "vss", "vss", "vdd", "vdd", "count_q_2"]
    # the synchroniser's clock is held high by sync2_q once reset is released
    assert instance(instances, "xreg_sync1_q")[0] == "sync_clk"
    assert instance(instances, "xreg_sync2_q")[0] == "sync_clk"
    kind, nodes = driver(instances, "sync_clk")
    assert kind.startswith("sky130_fd_sc_hd__or2_") and sorted(nodes[:2]) == ["clk", "sync2_q"]
    assert set(flops) == {"count_q_0", "count_q_1", "count_q_2", "hold_q", "sync1_q", "sync2_q"}


def driver(instances, net):
    return next((kind, nodes) for _, kind, nodes in instances if nodes[-1] == net)


def test_count_shifts_unless_held(module):
    instances, _ = seqnet.build(module, KIT)
    # mux2 pins A0 A1 S: the high bit takes the middle bit, or keeps its own while the hold flop is high
    kind, nodes = driver(instances, instance(instances, "xreg_count_q_2")[1])
    assert kind == "sky130_fd_sc_hd__mux2_1" and nodes[:3] == ["count_q_1", "count_q_2", "hold_q"]


def test_hold_flop_takes_bw_only_after_a_move(module):
    instances, _ = seqnet.build(module, KIT)
    # nor2b pins A B_N: high when the hold flop is low and bw is high
    kind, nodes = driver(instances, instance(instances, "xreg_hold_q")[1])
    assert kind == "sky130_fd_sc_hd__nor2b_1" and nodes[:2] == ["hold_q", "bw"]


def test_codes_are_a_johnson_count():
    codes = [seqnet.CODES[state] for state in range(1, 7)]
    assert len(set(codes)) == 6
    for now, following in zip(codes, codes[1:] + codes[:1]):
        assert bin(now ^ following).count("1") == 1
    assert seqnet.CODES[1] == 0


@pytest.mark.parametrize("bit, ahead, states", [
    (0, 0, [2, 3, 4]), (1, 0, [3, 4, 5]), (2, 0, [4, 5, 6]),
    (0, 1, [1, 2, 3]), (2, 1, [3, 4, 5]),
])
def test_states_with_bit(bit, ahead, states):
    assert seqnet.states_with_bit(bit, ahead) == states


def test_level_expressions():
    assert seqnet.high_in([2, 3]) == "{(state==2)+(state==3) > 0 ? vdd : 0}"
    assert seqnet.low_in([2, 3]) == "{(state==2)+(state==3) > 0 ? 0 : vdd}"
    assert seqnet.high_in([]) == "0"
    assert seqnet.low_in([]) == "{vdd}"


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
    # the high bit is set in states 4 to 6, and its master holds the next state's bit
    assert ".nodeset v(xpath.xseq.xreg_count_q_2.a_1108_47#)={(state==4)+(state==5)+(state==6) > 0 ? vdd : 0}" in text
    assert ".nodeset v(xpath.xseq.xreg_count_q_2.a_761_289#)={(state==3)+(state==4)+(state==5) > 0 ? vdd : 0}" in text
    assert ".nodeset v(xpath.xseq.xreg_count_q_0.a_1283_21#)={(state==2)+(state==3)+(state==4) > 0 ? 0 : vdd}" in text
    assert ".nodeset v(xpath.xseq.xreg_sync2_q.a_1108_47#)={vdd}" in text
    assert ".nodeset v(xpath.xseq.xreg_sync2_q.a_27_47#)=0" in text
    assert ".nodeset v(xpath.xseq.xreg_sync1_q.a_193_47#)={vdd}" in text
    assert ".nodeset v(xpath.xseq.xreg_count_q_0.a_27_47#)={vdd}" in text
    assert ".nodeset v(xpath.xseq.xreg_count_q_0.a_193_47#)=0" in text
    assert ".nodeset v(xpath.xgenerator.xslice3.en)={state==3 ? vdd : 0}" in text
    # the hold flop is low in either channel and its master follows the deck's bw
    assert ".nodeset v(xpath.xseq.xreg_hold_q.a_1108_47#)=0" in text
    assert ".nodeset v(xpath.xseq.xreg_hold_q.a_761_289#)={bw > 0.5 ? vdd : 0}" in text
    assert ".nodeset v(xpath.xseq.xreg_hold_q.a_543_47#)={bw > 0.5 ? 0 : vdd}" in text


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


def test_nodeset_of_other_flops_fails(module, tmp_path):
    _, flops = seqnet.build(module, KIT)
    renamed = {("s1" if name == "count_q_0" else name): kind for name, kind in flops.items()}
    with pytest.raises(seqnet.NetlistError, match="differ"):
        seqnet.write_nodeset(tmp_path / "nodeset.spice", "test", "xpath.xseq.", renamed)


def extraction(path, drop=None):
    """A flat extraction holding every inner flop node that the nodeset names, as signoff names them."""
    nets = []
    for qname in list(seqnet.SYNC_BITS) + [seqnet.HOLD_BIT] + list(seqnet.COUNT_BITS):
        for nodes in seqnet.FLOP_NODES["sky130_fd_sc_hd__dfrtp_1"].values():
            nets += [seqnet.extracted_name(f"xreg_{qname}", node) for node in nodes]
    nets = [net for net in nets if net != drop]
    lines = ["* flarix_seq, extracted by Magic", ".subckt flarix_seq clk rst_n bw s1 s2 s3 s4 s5 s6 vdd vss"]
    lines += [f"X{k} {net} clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" for k, net in enumerate(nets)]
    lines += ["C0 s1 vss 0.5f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_nodeset_on_the_extraction_uses_its_flat_names(module, tmp_path):
    _, flops = seqnet.build(module, KIT)
    nets = seqnet.extracted_nets(extraction(tmp_path / "seq.spice"))
    path = tmp_path / "nodeset.spice"
    seqnet.write_nodeset(path, "test", "xpath.xseq.", flops, extracted=nets)
    text = path.read_text()
    assert ".nodeset v(xpath.xseq.xreg_count_q_0_a_1283_21)={(state==2)+(state==3)+(state==4) > 0 ? 0 : vdd}" in text
    assert ".nodeset v(xpath.xseq.xreg_sync2_q_a_1108_47)={vdd}" in text
    assert "#" not in text and "xreg_count_q_0." not in text


def test_nodeset_on_an_extraction_without_a_flop_node_fails(module, tmp_path):
    _, flops = seqnet.build(module, KIT)
    nets = seqnet.extracted_nets(extraction(tmp_path / "seq.spice", drop="xreg_count_q_1_a_761_289"))
    with pytest.raises(seqnet.NetlistError, match="xreg_count_q_1_a_761_289"):
        seqnet.write_nodeset(tmp_path / "nodeset.spice", "test", "xpath.xseq.", flops, extracted=nets)
    (tmp_path / "other.spice").write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(seqnet.NetlistError, match="no subcircuit"):
        seqnet.extracted_nets(tmp_path / "other.spice")
