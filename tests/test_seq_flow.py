import json
import os
import shutil
from pathlib import Path

import pytest

from piglux import seq_flow
from piglux.seq_flow import FlowError

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "seq_flow.rpt").read_text()
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd")


def flow_folder(root, report=REPORT, route='{"detailedroute__route__drc_errors": 0}'):
    paths = seq_flow.flow_paths(root)
    for key, text in (("report", report), ("route", route)):
        if text is not None:
            paths[key].parent.mkdir(parents=True, exist_ok=True)
            paths[key].write_text(text)
    return root


# figures

def test_figures_known_answer(tmp_path, capsys):
    assert seq_flow.main(["figures", str(flow_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 996.648",
        "hold_slack_ns = 0.1083",
        "route_violations = 0",
        "cell_area_um2 = 1261.21",
    ]


@pytest.mark.parametrize("slow, fast", [(0.25, 0.5), (0.5, 0.25)])
def test_worst_corner_either_way(slow, fast):
    text = (f"setup_slack_ns slow {slow * 10}\nsetup_slack_ns fast {fast * 10}\n"
            f"hold_slack_ns slow {slow}\nhold_slack_ns fast {fast}\ncell_area_um2 10\n")
    found = seq_flow.read_figures(text)
    assert found["setup_slack_ns"] == 2.5
    assert found["hold_slack_ns"] == 0.25


def test_negative_slack_is_kept():
    text = REPORT.replace("hold_slack_ns fast 0.1083", "hold_slack_ns fast -0.0400")
    assert seq_flow.read_figures(text)["hold_slack_ns"] == -0.04


@pytest.mark.parametrize("text", [
    REPORT.replace("0.7605", "met"),
    REPORT.replace("hold_slack_ns fast 0.1083\n", ""),
    REPORT.replace("cell_area_um2 1261.21\n", ""),
    REPORT + "worst path clk\n",
    REPORT.replace("0.1083", "nan"),
    "",
])
def test_garbled_report_fails(text):
    with pytest.raises(FlowError):
        seq_flow.read_figures(text)


@pytest.mark.parametrize("text", ["{", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        seq_flow.read_route_violations(text)


def test_route_violations_read():
    assert seq_flow.read_route_violations(json.dumps({"detailedroute__route__drc_errors": 7})) == 7


@pytest.mark.parametrize("missing", ["report", "route"])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    root = flow_folder(tmp_path, **{missing: None})
    assert seq_flow.main(["figures", str(root)]) == 1
    assert " = " not in capsys.readouterr().out


# clock check

def test_clock_path_of_a_clean_netlist():
    netlist = seq_flow.parse_netlist((CASES / "seq_flow_gold.v").read_text())
    gate, gated, sinks = seq_flow.clock_path(netlist)
    assert (gate.name, gated) == ("_1_", "pin_clk")
    assert [(instance.name, pin) for instance, pin in sinks] == [("gate.cell", "CLK")]


def test_buffer_on_the_pin_gate_net_fails():
    text = (CASES / "seq_flow_gold.v").read_text()
    text = text.replace(".CLK(pin_clk)", ".CLK(pin_clk_buffered)")
    text = text.replace("endmodule", "  sky130_fd_sc_hd__clkbuf_8 tree (.A(pin_clk), .X(pin_clk_buffered));\nendmodule")
    with pytest.raises(FlowError, match="tree"):
        seq_flow.clock_path(seq_flow.parse_netlist(text))


def test_second_load_on_the_clock_pin_fails():
    text = (CASES / "seq_flow_gold.v").read_text()
    text = text.replace("endmodule", "  sky130_fd_sc_hd__clkbuf_1 root (.A(clk), .X(spare));\nendmodule")
    with pytest.raises(FlowError, match="2 pins"):
        seq_flow.clock_path(seq_flow.parse_netlist(text))


def test_netlist_ports_and_escaped_names():
    netlist = seq_flow.parse_netlist((CASES / "seq_flow_gate.v").read_text())
    assert netlist.ports == ["clk", "d", "pd", "q"]
    flop = next(instance for instance in netlist.instances if instance.cell.endswith("dfrtp_1"))
    assert flop.name == "state[0]$_DFF_PN0_"
    assert flop.pins == {"D": "next", "RESET_B": "reset_b", "CLK": "gated_clk", "Q": "q"}


@pytest.mark.parametrize("text", [
    "module tiny (a); input a; sky130_fd_sc_hd__inv_1 u (.A(a), .Y(b));",
    "module tiny (a); input a; assign b = a; endmodule",
    "module tiny (a); input a; sky130_fd_sc_hd__inv_1 u (a, b); endmodule",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(FlowError):
        seq_flow.parse_netlist(text)


# SPEF and SPICE

def test_spef_caps_known_answer():
    caps = seq_flow.read_spef_caps((CASES / "seq_flow.spef").read_text())
    assert caps == pytest.approx({"pin_clk": 7.71e-15, "clk": 3.5e-15, "next": 1.2e-15}, rel=1e-9)


def test_spef_in_femtofarads():
    text = (CASES / "seq_flow.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert seq_flow.read_spef_caps(text)["pin_clk"] == pytest.approx(7.71e-18)


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 PF", "*C_UNIT 1 NF"), ("*D_NET *3 0.0012", "*D_NET *3 big"),
                                      ("*D_NET *3 0.0012", "*D_NET *3")])
def test_garbled_spef_fails(old, new):
    with pytest.raises(FlowError):
        seq_flow.read_spef_caps((CASES / "seq_flow.spef").read_text().replace(old, new))


SUBCKTS = """\
.subckt sky130_fd_sc_hd__nor2b_1 A B_N VGND VNB VPB VPWR Y
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
"""


def test_spice_known_answer():
    netlist = seq_flow.parse_netlist((CASES / "seq_flow_gold.v").read_text())
    caps = seq_flow.read_spef_caps((CASES / "seq_flow.spef").read_text())
    text = seq_flow.write_spice(netlist, seq_flow.read_subckt_ports(SUBCKTS), caps, "tiny.v", ["pd", "clk", "d", "q"])
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt tiny pd clk d q vdd vss",
        "x_1_ pd clk vss vss vdd vdd pin_clk sky130_fd_sc_hd__nor2b_1",
        "xgate_cell pin_clk d vss vss vdd vdd gated_clk sky130_fd_sc_hd__dlclkp_1",
        "x_2_ pd vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1",
        "x_3_ d q vss vss vdd vdd next sky130_fd_sc_hd__nand2_1",
        "xstate_0__DFF_PN0_ gated_clk next reset_b vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        "cw_clk clk vss 3.5000f",
        "cw_next next vss 1.2000f",
        "cw_pin_clk pin_clk vss 7.7100f",
        ".ends tiny",
    ]


def test_spice_fails_on_a_floating_input():
    text = (CASES / "seq_flow_gold.v").read_text().replace(".RESET_B(reset_b), ", "")
    netlist = seq_flow.parse_netlist(text)
    with pytest.raises(FlowError, match="RESET_B"):
        seq_flow.write_spice(netlist, seq_flow.read_subckt_ports(SUBCKTS), {}, "tiny.v")


def test_spice_fails_on_a_wrong_port_order():
    netlist = seq_flow.parse_netlist((CASES / "seq_flow_gold.v").read_text())
    with pytest.raises(FlowError, match="port order"):
        seq_flow.write_spice(netlist, seq_flow.read_subckt_ports(SUBCKTS), {}, "tiny.v", ["pd", "clk", "d"])


# equivalence

@pytest.fixture(scope="module")
def liberty():
    path = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.exists() or not shutil.which("yosys") or not shutil.which("yosys-abc"):
        pytest.fail("the equivalence tests need yosys, yosys-abc and the kit's Liberty under $PDK_ROOT")
    return path


def test_equal_netlists_are_proved(liberty, tmp_path):
    assert seq_flow.equivalence(CASES / "seq_flow_gold.v", CASES / "seq_flow_gate.v", liberty, tmp_path)


def test_changed_gate_is_caught(liberty, tmp_path):
    assert not seq_flow.equivalence(CASES / "seq_flow_gold.v", CASES / "seq_flow_wrong.v", liberty, tmp_path)
    assert seq_flow.main(["equivalence", str(CASES / "seq_flow_gold.v"), str(CASES / "seq_flow_wrong.v"),
                          "--liberty", str(liberty), "--work", str(tmp_path / "command")]) == 1


# LVS verdict

LVS_MATCH = (CASES / "lvs_match.out").read_text()
LVS_MISMATCH = (CASES / "lvs_mismatch.out").read_text()
SUMMARY_MATCH = (CASES / "lvs_match.json").read_text()
SUMMARY_MISMATCH = (CASES / "lvs_mismatch.json").read_text()


def test_lvs_match_counts_no_error():
    assert seq_flow.read_lvs(LVS_MATCH, SUMMARY_MATCH, "tiny") == (0, "Circuits match uniquely.")


def test_lvs_mismatch_is_counted():
    # one device, one net, one group each of unmatched nets and devices, one pin
    assert seq_flow.read_lvs(LVS_MISMATCH, SUMMARY_MISMATCH, "tiny") == (5, "Top level cell failed pin matching.")


def test_lvs_mismatch_never_counts_zero():
    assert seq_flow.read_lvs(LVS_MISMATCH, SUMMARY_MATCH, "tiny")[0] == 1


def test_lvs_symmetries_are_a_match():
    report = LVS_MATCH.replace("Circuits match uniquely.", "Circuits match with 2 symmetries.")
    assert seq_flow.read_lvs_verdict(report) == (True, "Circuits match with 2 symmetries.")


def test_lvs_property_errors_fail():
    report = LVS_MATCH.replace("Circuits match uniquely.\n", "Circuits match uniquely.\nProperty errors were found.\n")
    assert seq_flow.read_lvs(report, SUMMARY_MATCH, "tiny")[0] == 1


@pytest.mark.parametrize("report", [
    LVS_MATCH[:LVS_MATCH.index("Final result")],
    LVS_MATCH[:LVS_MATCH.index("Final result") + len("Final result: Circuits ma")],
    LVS_MATCH.replace("Circuits match uniquely.\n.", "\n."),
    LVS_MATCH.replace("Circuits match uniquely.", "Circuits are the same."),
    LVS_MATCH.replace("Circuits match uniquely.\n",
                      "Circuits match uniquely.\nThe following subcells failed to match:\n"),
    "",
])
def test_garbled_lvs_report_fails(report):
    with pytest.raises(FlowError):
        seq_flow.read_lvs(report, SUMMARY_MATCH, "tiny")


def top_changed(key, value):
    comparisons = json.loads(SUMMARY_MATCH)
    comparisons[-1][key] = value
    return json.dumps(comparisons)


@pytest.mark.parametrize("summary, top", [
    (SUMMARY_MATCH[:len(SUMMARY_MATCH) // 2], "tiny"),
    (SUMMARY_MATCH, "other"),
    ("{}", "tiny"),
    (top_changed("nets", [6]), "tiny"),
    (top_changed("nets", [6, "6"]), "tiny"),
    (top_changed("devices", [[["sky130_fd_sc_hd__inv_1", 1]]]), "tiny"),
    (top_changed("devices", [[["sky130_fd_sc_hd__inv_1", 1]], [["sky130_fd_sc_hd__inv_1", -1]]]), "tiny"),
])
def test_garbled_lvs_summary_fails(summary, top):
    with pytest.raises(FlowError):
        seq_flow.read_lvs(LVS_MATCH, summary, top)


# powered netlist

def powered(text):
    text = text.replace("module tiny (clk, pd, d, q);",
                        "module tiny (clk, pd, d, q, VDD, VSS);\n  inout VDD;\n  inout VSS;")
    text = text.replace(" (.", " (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD), .")
    return text.replace("endmodule", "  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VSS), .VPWR(VDD));\nendmodule")


def test_powered_netlist_of_the_routed_one_passes():
    text = (CASES / "seq_flow_gold.v").read_text()
    seq_flow.check_powered(seq_flow.parse_netlist(text), seq_flow.parse_netlist(powered(text)))


def test_powered_netlist_with_another_connection_fails():
    text = (CASES / "seq_flow_gold.v").read_text()
    changed = powered(text).replace(".D(next)", ".D(q)")
    with pytest.raises(FlowError, match="state"):
        seq_flow.check_powered(seq_flow.parse_netlist(text), seq_flow.parse_netlist(changed))


# hash line and bench inputs

def test_hash_line_known_answer(tmp_path, capsys):
    netlist = tmp_path / "routed.v"
    netlist.write_bytes(b"abc")
    line = "routed netlist sha256 ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
    assert seq_flow.hash_line(netlist) == line
    assert seq_flow.main(["hash", str(netlist)]) == 0
    assert capsys.readouterr().out == line + "\n"


def test_bench_without_a_flow_run_fails(tmp_path, capsys):
    assert seq_flow.main(["bench", str(tmp_path / "flow"), "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""


def test_bench_without_the_routed_netlist_fails(tmp_path, capsys):
    root = flow_folder(tmp_path / "flow")
    assert seq_flow.main(["bench", str(root), "--work", str(tmp_path / "work")]) == 1
    assert "sequencer_routed.v" in capsys.readouterr().err
