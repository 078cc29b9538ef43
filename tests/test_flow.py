import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "flow")]

import benches.flow as bench  # noqa: E402
from benches.flow import (ReportError, corner_slacks, klayout_violations, lvs_errors, routing_violations,  # noqa: E402
                          worst_slack)
from gate_netlist import NetlistError, spice  # noqa: E402
from lock_state import StateError, plain_labels  # noqa: E402


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return f"""corner slow setup
Group                                    Slack
----------------------------------------------
asynchronous                            6.0290
path delay                              6.5336
clk                                     {slow_setup}
fb4                                     9.3173

corner slow hold
Group                                    Slack
----------------------------------------------
clk                                     {slow_hold}
fb4                                     0.2365

corner fast setup
Group                                    Slack
----------------------------------------------
clk                                     {fast_setup}
fb4                                    10.4810

corner fast hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.1410
clk                                     {fast_hold}
"""


LVSDB = """#%lvsdb-klayout
J(
 W(top)
)
Z(
 X(top TOP 1
  Z(
   P(0 1 1)
   N(116 694 1)
   N(12 13 1)
   D(4 5 1)
   X(308 95 1)
  )
 )
)
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <cells/>
 <items>
  <item><category>'M1.j/k'</category><cell>lo_ctrl</cell><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>
  <item><category>'M2.j/k'</category><cell>lo_ctrl</cell><values><value>polygon: (0,0;0,1;1,1;1,0)</value><value>x</value></values></item>
 </items>
</report-database>
"""


# SLACK

def test_corner_report_known_answer():
    slacks = corner_slacks(corner_report("5.4074", "0.2241", "6.1366", "0.0646"))
    assert slacks == {("slow", "setup"): 5.4074, ("slow", "hold"): 0.2241,
                      ("fast", "setup"): 6.1366, ("fast", "hold"): 0.0646}
    assert worst_slack(slacks, "setup") == (5.4074, "slow")
    assert worst_slack(slacks, "hold") == (0.0646, "fast")


def test_worse_corner_is_picked_in_both_orders():
    first = corner_slacks(corner_report("2.0", "0.30", "4.0", "0.10"))
    second = corner_slacks(corner_report("4.0", "0.10", "2.0", "0.30"))
    assert worst_slack(first, "setup") == (2.0, "slow")
    assert worst_slack(second, "setup") == (2.0, "fast")
    assert worst_slack(first, "hold") == (0.10, "fast")
    assert worst_slack(second, "hold") == (0.10, "slow")


def test_negative_slack_is_kept_with_its_sign():
    slacks = corner_slacks(corner_report("-0.25", "0.2", "1.0", "-0.012"))
    assert worst_slack(slacks, "setup") == (-0.25, "slow")
    assert worst_slack(slacks, "hold") == (-0.012, "fast")


def test_garbled_or_partial_corner_report_fails():
    with pytest.raises(ReportError, match="line 5"):
        corner_slacks(corner_report("5.4", "0.2", "6.1", "0.06").replace("6.5336", "six"))
    with pytest.raises(ReportError, match="hold slack at the fast corner"):
        corner_slacks(corner_report("5.4", "0.2", "6.1", "0.06").split("corner fast hold")[0])
    with pytest.raises(ReportError, match="appears twice"):
        corner_slacks(corner_report("5.4", "0.2", "6.1", "0.06") + "corner slow setup\n")
    with pytest.raises(ReportError, match="not understood"):
        corner_slacks("clk 1.0\n")


# DRC

def test_drc_known_answer(tmp_path):
    (tmp_path / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    (tmp_path / "drc.lyrdb").write_text(LYRDB)
    assert routing_violations(tmp_path / "route.json") == 3
    assert klayout_violations(tmp_path / "drc.lyrdb") == 2


def test_drc_reports_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        routing_violations(tmp_path / "route.json")
    (tmp_path / "route.json").write_text(json.dumps({"detailedroute__route__wirelength": 3}))
    with pytest.raises(ReportError, match="drc_errors"):
        routing_violations(tmp_path / "route.json")
    (tmp_path / "route.json").write_text("{")
    with pytest.raises(ReportError, match="not JSON"):
        routing_violations(tmp_path / "route.json")
    (tmp_path / "drc.lyrdb").write_text(LYRDB[:200])
    with pytest.raises(ReportError, match="report database"):
        klayout_violations(tmp_path / "drc.lyrdb")


# LVS

def test_lvs_known_answer():
    assert lvs_errors(LVSDB) == 0
    unmatched = LVSDB.replace("N(12 13 1)", "N(12 () 0)").replace("D(4 5 1)", "D(4 5 mismatch)")
    assert lvs_errors(unmatched) == 2
    assert lvs_errors(LVSDB.replace("X(top TOP 1", "X(top TOP X")) == 1


def test_lvs_without_comparison_or_garbled_fails():
    with pytest.raises(ReportError, match="header"):
        lvs_errors(LVSDB.replace("#%lvsdb-klayout", ""))
    with pytest.raises(ReportError, match="cross-reference"):
        lvs_errors(LVSDB.split("Z(")[0])
    with pytest.raises(ReportError, match="line 9"):
        lvs_errors(LVSDB.replace("N(116 694 1)", "N(116 694 maybe)"))


# WHOLE READER

def test_missing_report_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "WORK", tmp_path)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--read-only"])
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "6_corner_slack.rpt" in captured.err
    assert "setup_slack_ns" not in captured.out


# ROUTED NETLIST

ROUTED = """module toggle (clk, q, rst_n);
 input clk;
 output [1:0] q;
 input rst_n;
 wire _0_;
 sg13g2_inv_1 _1_ (.A(q[0]),
    .Y(_0_));
 sg13g2_dfrbpq_1 \\q[0]$_DFF_PN0_  (.CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n));
endmodule
"""

SYNTHESISED = "module toggle(clk, rst_n, q);\n input clk;\n input rst_n;\n output [1:0] q;\nendmodule\n"

LIBRARY = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def test_routed_netlist_takes_the_synthesised_port_order():
    from gate_netlist import parse

    lines = spice(ROUTED, LIBRARY, order=parse(SYNTHESISED)[1]).splitlines()
    assert ".subckt toggle clk rst_n q0 q1 vddl gnd" in lines
    assert "Xq_0___DFF_PN0_ q0 clk _0_ rst_n vddl gnd sg13g2_dfrbpq_1" in lines
    with pytest.raises(NetlistError, match="only one netlist"):
        spice(ROUTED, LIBRARY, order=["clk", "rst_n", "q0"])


def test_escaped_instance_names_become_plain():
    from gate_netlist import parse

    _, _, instances = parse(ROUTED)
    renamed = plain_labels(ROUTED, instances)
    assert "sg13g2_inv_1 cell0 (.A(q[0])" in renamed
    assert "sg13g2_dfrbpq_1 cell1 (.CLK(clk)" in renamed
    assert "\\q[0]$_DFF_PN0_" not in renamed
    with pytest.raises(StateError):
        plain_labels(ROUTED, instances[::-1])
