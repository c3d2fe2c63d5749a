"""Routed control figures"""

import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from scripts import flow
from scripts.flow import FlowError

TIMING = """worst slack max 0.4187
worst slack min 0.2419
electrical checks begin
electrical checks end
Startpoint: comp (input port clocked by clk)
Endpoint: comp_sync[0]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by clk)
Path Group: path delay
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000 ^ input external delay
   0.092    0.105 ^ input12/X (sg13g2_buf_1)
            0.106   data arrival time
-----------------------------------------------------------
           -0.152   slack (VIOLATED)
"""

ELECTRICAL = """electrical checks begin
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
sel[3]                                  2.51    2.62   -0.11 (VIOLATED)
place230/X                              2.51    2.60   -0.09 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
net218                                    8      9      -1 (VIOLATED)

electrical checks end
"""


def test_slacks_and_violators_are_read():
    assert flow.read_timing(TIMING) == (0.4187, 0.2419, 0)

    # The path report's own VIOLATED line lies outside the electrical checks
    text = TIMING.replace("electrical checks begin\nelectrical checks end\n", ELECTRICAL)
    assert flow.read_timing(text) == (0.4187, 0.2419, 3)


def test_slacks_in_either_order_keep_their_sign():
    text = "worst slack min 0.0946\nworst slack max -0.0133\n" + TIMING.split("\n", 2)[2]
    assert flow.read_timing(text)[:2] == (-0.0133, 0.0946)


@pytest.mark.parametrize("setup, hold, worst", [("0.4187", "0.2419", 0.2419), ("0.0946", "1.2795", 0.0946),
                                                ("-0.0133", "0.2419", -0.0133), ("0.4187", "-0.0210", -0.0210)])
def test_corner_takes_the_worse_of_setup_and_hold(monkeypatch, tmp_path, setup, hold, worst):
    text = TIMING.replace("max 0.4187", f"max {setup}").replace("min 0.2419", f"min {hold}")
    loaded = {}

    # Stand in for the timer and keep the Liberty it would be given
    def timer(command, log, env):
        loaded["liberty"] = Path(env["TIMING_LIBERTY"]).name
        return text

    monkeypatch.setattr(flow, "run_tool", timer)
    routed = SimpleNamespace(file=lambda kind, name: tmp_path / name)
    for corner in ("slow", "fast"):
        assert flow.timing(routed, tmp_path, corner) == (worst, 0)
        assert loaded["liberty"] == flow.CORNERS[corner]
    assert "slow_1p08V_125C" in flow.CORNERS["slow"] and "fast_1p32V_m40C" in flow.CORNERS["fast"]


BAD_TIMING = [
    TIMING.replace("worst slack max 0.4187\n", ""),
    TIMING.replace("worst slack min 0.2419\n", ""),
    TIMING.replace("max 0.4187", "max INF"),
    TIMING.replace("min 0.2419", "min 1e+30"),
    TIMING.replace("max 0.4187", "max 0.41x7"),
    TIMING + "worst slack max 0.5000\n",
    "Warning 366: flow_timing.tcl line 1, port 'sel[9]' not found.\n" + TIMING,
    TIMING + "Error 340: constraint.sdc line 1, cannot open 'constraint.sdc'.\n",
    TIMING.replace("electrical checks begin\n", ""),
    TIMING.replace("electrical checks end\n", ""),
    "",
]


@pytest.mark.parametrize("text", BAD_TIMING)
def test_bad_timing_report_fails(text):
    with pytest.raises(FlowError):
        flow.read_timing(text)


ROUTE_REPORT = """violation type: Short
\tsrcs: net:net218 net:_042_
\tbbox = (41.2800, 18.9000) - (41.4800, 19.1000) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:sel[3] net:_107_
\tbbox = (12.0000, 30.2400) - (12.2100, 30.4200) on Layer Metal3
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 209 violations.
    elapsed time = 00:00:05, memory = 640.32 (MB).
[INFO DRT-0199]   Number of violations = 319.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 77 violations.
[INFO DRT-0199]   Number of violations = 77.
Viol/Layer      Metal2   Metal3
Short               70        7
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_routing_violations_match_the_last_iteration():
    assert flow.read_route_drc(ROUTE_REPORT, ROUTE_LOG) == 2
    clean = ROUTE_LOG.replace("violations = 2.", "violations = 0.")
    assert flow.read_route_drc("", clean) == 0

    # A count that rose in the last iteration is still the one taken
    rising = ROUTE_LOG.replace("violations = 319.", "violations = 1.")
    assert flow.read_route_drc(ROUTE_REPORT, rising) == 2


@pytest.mark.parametrize("report, log", [
    (ROUTE_REPORT, ROUTE_LOG.replace("violations = 2.", "violations = 77.")),
    (ROUTE_REPORT.split("violation type: Metal")[0], ROUTE_LOG),
    ("", ROUTE_LOG),
    (ROUTE_REPORT, ROUTE_LOG.replace("Number of violations", "Violations")),
    (ROUTE_REPORT.replace("violation type: Short", "violation Short"), ROUTE_LOG),
    (ROUTE_REPORT + "*** report truncated\n", ROUTE_LOG),
])
def test_bad_routing_report_fails(report, log):
    with pytest.raises(FlowError):
        flow.read_route_drc(report, log)


ANTENNAS = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"


def test_antenna_nets_are_counted():
    assert flow.read_antennas(ANTENNAS) == 3
    assert flow.read_antennas("".join(reversed(ANTENNAS.splitlines(keepends=True)))) == 3


@pytest.mark.parametrize("text", ["", ANTENNAS.replace("net violations", "nets"), ANTENNAS + ANTENNAS])
def test_bad_antenna_report_fails(text):
    with pytest.raises(FlowError):
        flow.read_antennas(text)


NETLIST = """module housnap_control (busy,
    clk,
    comp);
 output busy;
 input clk;
 input comp;

 wire net12;
 wire \\active[0] ;

 sg13g2_dfrbpq_1 \\active[0]$_DFF_PN0_  (.RESET_B(net218),
    .D(net12),
    .Q(\\active[0] ),
    .CLK(clk));
 sg13g2_buf_1 input12 (.A(comp),
    .X(net12));
 sg13g2_buf_1 output5 (.A(\\active[0] ),
    .X(busy));
 assign net218 = clk;
endmodule
"""

AREAS = {"sg13g2_dfrbpq_1": 48.9888, "sg13g2_buf_1": 5.4432, "sg13g2_inv_1": 3.6288}


def test_cells_and_area_are_summed():
    count, area = flow.netlist_cells(NETLIST, AREAS)
    assert count == 3
    assert area == pytest.approx(48.9888 + 2 * 5.4432)


@pytest.mark.parametrize("text", [NETLIST.replace("sg13g2_buf_1 output5", "sg13g2_buf_16 output5"),
                                  NETLIST.split(" sg13g2_dfrbpq_1")[0] + "endmodule\n", ""])
def test_bad_netlist_fails(text):
    with pytest.raises(FlowError):
        flow.netlist_cells(text, AREAS)


POWER = """Annotated 1200 pin activities.
vcd          1200
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.000000e-05 5.000000e-06 1.000000e-07 6.510000e-05  36.1%
Combinational        4.000000e-06 6.000000e-06 8.000000e-08 1.008000e-05   5.6%
Clock                5.600000e-05 4.900000e-05 2.000000e-08 1.050200e-04  58.3%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.200000e-04 6.000000e-05 2.000000e-07 1.802000e-04 100.0%
                            66.6%        33.3%         0.1%
"""

TOTAL = "Total                1.200000e-04 6.000000e-05 2.000000e-07 1.802000e-04 100.0%\n"


def test_total_power_is_read():
    assert flow.read_power(POWER) == pytest.approx(1.802e-4, rel=1e-6)


@pytest.mark.parametrize("text", [
    POWER.replace("Annotated 1200 pin activities.\nvcd          1200\nunannotated     0",
                  "Annotated 0 pin activities.\nunannotated     4"),
    POWER.replace("unannotated     0\n", ""),
    POWER.replace("unannotated     0", "unannotated    12"),
    POWER.replace("vcd          1200", "vcd             0"),
    POWER.replace("1.802000e-04 100.0%", "3.604000e-04 100.0%"),
    POWER.replace("Total                1.200000e-04", "Total                2.400000e-04"),
    POWER.replace("1.802000e-04 100.0%", "1.80x000e-04 100.0%"),
    POWER.replace(TOTAL, ""),
    POWER.replace(TOTAL, TOTAL + TOTAL),
    "",
])
def test_bad_power_report_fails(text):
    with pytest.raises(FlowError):
        flow.read_power(text)


# The timer exits with an error code on an Error, but a Warning leaves the exit code at zero
def test_power_report_with_a_warning_fails():
    with pytest.raises(FlowError):
        flow.read_power("Warning 1650: 6_final.spef line 2203, net _042_ not found.\n" + POWER)


@pytest.fixture
def work(monkeypatch, tmp_path):
    """A project tree in tmp_path with a routed run ten seconds newer than its sources."""
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    work = tmp_path / "build" / "flow"
    sources = [tmp_path / "logic" / "housnap_control.sv", tmp_path / "flow" / "config.mk",
               tmp_path / "flow" / "constraint.sdc"]
    for path in [*sources, work / "flow.done", work / "results" / flow.RUN / "6_final.v"]:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.touch()
    stamp = (work / "flow.done").stat().st_mtime - 10.0
    for path in sources:
        os.utime(path, (stamp, stamp))
    return work


def test_finished_run_gives_its_files(work):
    routed = flow.Routed(work)
    assert routed.file("results", "6_final.v") == work / "results" / flow.RUN / "6_final.v"
    with pytest.raises(FlowError):
        routed.file("results", "6_final.spef")


def test_run_without_flow_done_fails(work):
    (work / "flow.done").unlink()
    with pytest.raises(FlowError, match="no finished flow run"):
        flow.Routed(work)


@pytest.mark.parametrize("newer", ["logic/housnap_control.sv", "flow/constraint.sdc"])
def test_source_newer_than_the_run_fails(work, newer):
    stamp = (work / "flow.done").stat().st_mtime + 10.0
    os.utime(flow.ROOT / newer, (stamp, stamp))
    with pytest.raises(FlowError, match=newer):
        flow.Routed(work)


def test_built_runs_the_make_step_then_reads_the_run(work):
    # a make step that touches flow.done stands for the flow: the routed run is then read from work
    routed = flow.built(work, ["touch", str(work / "flow.done")])
    assert routed.file("results", "6_final.v") == work / "results" / flow.RUN / "6_final.v"
    assert (work.parent / "flow.make.log").exists()


def test_built_keeps_the_output_of_the_call_that_made_the_flow(work):
    flow.built(work, ["echo", "routed in this call"])
    flow.built(work, ["echo", "nothing to be done"])
    assert (work.parent / "flow.make.log").read_text() == "routed in this call\nnothing to be done\n"


def test_built_with_a_failing_make_step_fails(work):
    with pytest.raises(FlowError, match="exit code 1"):
        flow.built(work, ["sh", "-c", "echo route failed; exit 1"])
    with pytest.raises(FlowError, match="route failed"):
        flow.built(work, ["sh", "-c", "echo route failed; exit 1"])
    with pytest.raises(FlowError, match="not on PATH"):
        flow.built(work, ["nokit-make"])


def test_built_that_leaves_no_run_fails(work):
    (work / "flow.done").unlink()
    with pytest.raises(FlowError, match="no finished flow run"):
        flow.built(work, ["true"])


def test_failing_or_missing_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="exit code 1"):
        flow.run_tool(["false"], tmp_path / "false.log", {})
    with pytest.raises(FlowError, match="not on PATH"):
        flow.run_tool(["nokit-sta"], tmp_path / "sta.log", {})


DEF_HEAD = "VERSION 5.8 ;\nDESIGN housnap_control ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 211400 105700 ) ;\n"


def test_die_is_read_in_microns():
    assert flow.read_die(DEF_HEAD) == (211.4, 105.7)
    assert flow.read_die(DEF_HEAD.replace("MICRONS 1000", "MICRONS 2000")) == (105.7, 52.85)


@pytest.mark.parametrize("text", [
    DEF_HEAD.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""),
    DEF_HEAD.replace("DIEAREA ( 0 0 ) ( 211400 105700 ) ;\n", ""),
    DEF_HEAD + "DIEAREA ( 0 0 ) ( 1000 1000 ) ;\n",
    DEF_HEAD.replace("( 211400 105700 )", "( 211400 105700 ) ( 0 105700 )"),
])
def test_garbled_die_fails(text):
    with pytest.raises(FlowError):
        flow.read_die(text)
