# Flow bench measurement tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import bench  # noqa: E402
from bench import BenchError  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 667.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC</description>
 <categories>
  <category><name>'M1.a'</name><description>Min. Metal1 width</description></category>
  <category><name>'M2.b'</name><description>Min. Metal2 space</description></category>
  <category><name>'V1.a'</name><description>Min. Via1 size</description></category>
 </categories>
 <cells><cell><name>txpll_ctrl</name></cell></cells>
 <items>
{items} </items>
</report-database>
"""

ITEM = """  <item><category>'M2.b'</category><cell>txpll_ctrl</cell><values>
   <value>edge-pair: (1,1;2,1)/(1,2;2,2)</value></values></item>
"""

SYNTHESISED = """module txpll_ctrl(up, dn);
  sg13g2_dfrbpq_1 \\phase_check.caught$_DFF_PP1_  (
    .CLK(ctrl_clk),
    .D(_1651_),
    .Q(_0046_),
    .RESET_B(_0049_)
  );
  (* hdlname = "phase_check dn_delay" *)
  sg13g2_dlygate4sd3_1 \\phase_check.dn_delay  (
    .A(dn),
    .X(\\phase_check.dn_delayed )
  );
  sg13g2_dlygate4sd3_1 \\phase_check.up_delay  (
    .A(up),
    .X(\\phase_check.up_delayed )
  );
endmodule
"""

FINAL = """module txpll_ctrl (up, dn);
 sg13g2_dlygate4sd3_1 hold12 (.A(net5),
    .X(net6));
 sg13g2_dlygate4sd3_1 \\phase_check.dn_delay  (.A(dn),
    .X(\\phase_check.dn_delayed ));
 sg13g2_dlygate4sd3_1 \\phase_check.up_delay  (.A(up),
    .X(\\phase_check.up_delayed ));
endmodule
"""


# Router violations

@pytest.mark.parametrize("last", [0, 31])
def test_router_takes_last_count(last):
    print("router log ending on", last)
    assert bench.router_violations(ROUTE_LOG.format(last=last)) == last


@pytest.mark.parametrize("log, reason", [
    ("", "empty log"),
    ("[INFO DRT-0195] Start 0th optimization iteration.\n", "no count"),
    (ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""), "stopped early"),
    (ROUTE_LOG.format(last="x"), "garbled count"),
])
def test_router_log_faults_fail(log, reason):
    print("bad router log:", reason)
    with pytest.raises(BenchError):
        bench.router_violations(log)


# DRC report

@pytest.mark.parametrize("count", [0, 1, 3])
def test_drc_counts_markers(count):
    print("DRC report with", count, "markers")
    assert bench.drc_violations(LYRDB.format(items=ITEM * count)) == (count, 3)


@pytest.mark.parametrize("text, reason", [
    ("", "empty report"),
    (LYRDB.format(items=ITEM)[:300], "cut short"),
    ("<other-database><items/></other-database>", "another format"),
    ("<report-database><items/></report-database>", "no rule list"),
])
def test_drc_report_faults_fail(text, reason):
    print("bad DRC report:", reason)
    with pytest.raises(BenchError):
        bench.drc_violations(text)


# Slack lines of the Tcl scripts

def test_slack_read_by_name():
    print("setup and hold lines in both orders")
    text = "txpll setup_slack_ns 0.3264\ntxpll hold_slack_ns -0.0833\n"
    assert bench.slack(text, "setup_slack_ns") == pytest.approx(0.3264)
    assert bench.slack(text, "hold_slack_ns") == pytest.approx(-0.0833)
    swapped = "txpll hold_slack_ns 0.3264\ntxpll setup_slack_ns -0.0833\n"
    assert bench.slack(swapped, "setup_slack_ns") == pytest.approx(-0.0833)


@pytest.mark.parametrize("text, reason", [
    ("", "missing"),
    ("txpll setup_slack_ns\n", "no value"),
    ("txpll setup_slack_ns fast\n", "garbled"),
    ("txpll setup_slack_ns nan\n", "not a number"),
    ("txpll setup_slack_ns 1e+30\n", "no path timed"),
    ("txpll setup_slack_ns 0.1\ntxpll setup_slack_ns 0.2\n", "two values"),
])
def test_slack_faults_fail(text, reason):
    print("bad slack line:", reason)
    with pytest.raises(BenchError):
        bench.slack(text, "setup_slack_ns")


# Phase window cells

def test_window_cells_kept():
    print("both window cells kept, a hold buffer of the same cell ignored")
    assert bench.window_kept(SYNTHESISED, FINAL) == ["\\phase_check.dn_delay", "\\phase_check.up_delay"]


@pytest.mark.parametrize("final, reason", [
    (FINAL.replace("sg13g2_dlygate4sd3_1 \\phase_check.up_delay", "sg13g2_buf_1 \\phase_check.up_delay"),
     "replaced by a buffer"),
    (FINAL.replace("sg13g2_dlygate4sd3_1 \\phase_check.dn_delay", "sg13g2_dlygate4sd1_1 \\phase_check.dn_delay"),
     "resized"),
    (FINAL.replace(".A(up)", ".A(net9)"), "buffered input"),
    (FINAL.replace("\\phase_check.dn_delayed ));", "net7));"), "buffered output"),
    ("module txpll_ctrl (up, dn);\nendmodule\n", "removed"),
])
def test_window_cell_changes_fail(final, reason):
    print("window cell changed:", reason)
    with pytest.raises(BenchError):
        bench.window_kept(SYNTHESISED, final)


def test_window_cells_missing_from_synthesis_fail():
    print("no window cell in synthesis")
    with pytest.raises(BenchError):
        bench.window_kept("module txpll_ctrl;\nendmodule\n", FINAL)


# Missing reports

def test_missing_report_fails(tmp_path):
    print("a report that the flow did not write")
    with pytest.raises(BenchError):
        bench.read(tmp_path / "6_drc.lyrdb")
