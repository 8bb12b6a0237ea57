import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

LIBRARY_DIR = Path("/opt/orfs/flow/platforms/asap7/lib/NLDM")
TYPICAL_LIBRARIES = [LIBRARY_DIR / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
                     LIBRARY_DIR / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"]


TRANSMIT_PORTS = ["port max tx_nib[3] clk_tx 210.5 339.5", "port min tx_nib[3] clk_tx 48.0 103.0"]


def report(setup, hold, unit="1e-12", cells="cells 120 area 45.5", check=(), sdc=(), ports=TRANSMIT_PORTS):
    lines = ["read_sdc start", *sdc, "read_sdc end", f"unit {unit} s"]
    lines += [f"slack max clk_{i} {value}" for i, value in enumerate(setup)]
    lines += [f"slack min clk_{i} {value}" for i, value in enumerate(hold)]
    lines += ports
    lines.append(cells)
    lines += ["check_setup start", *check, "check_setup end"]
    return "\n".join(lines)


# TIMING REPORT

def test_known_slacks_in_ns():
    figures = flow.parse_timing(report([125.0], [-12.5]))
    assert figures["setup_slack_ns"] == pytest.approx(0.125)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0125)
    assert figures["cells"] == 120
    assert figures["area_um2"] == pytest.approx(45.5)


def test_unit_is_applied():
    figures = flow.parse_timing(report([0.25], [0.01], unit="1e-09"))
    assert figures["setup_slack_ns"] == pytest.approx(0.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_is_picked(order):
    figures = flow.parse_timing(report([310.0, -4.0, 52.0][::order], [8.0, 3.0][::order]))
    assert figures["setup_slack_ns"] == pytest.approx(-0.004)
    assert figures["hold_slack_ns"] == pytest.approx(0.003)


@pytest.mark.parametrize("text", [
    "",
    report([10.0], [5.0]).replace("unit 1e-12 s\n", ""),
    report([10.0], []),
    report([], [5.0]),
    report([10.0], [5.0], cells=""),
    report([10.0], [5.0], cells="cells 0 area 0"),
    report([10.0], [5.0]) + "\nslack max clk_core INF",
    report([10.0], [5.0]) + "\nslack min clk_core",
    report([10.0], [5.0], unit="ps"),
    report([10.0], [5.0], unit="1"),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


# TRANSMIT PORTS

def test_transmit_port_slacks_and_arrivals():
    figures = flow.parse_timing(report([125.0], [12.5]))
    assert figures["transmit_setup_slack_ns"] == pytest.approx(0.2105)
    assert figures["transmit_hold_slack_ns"] == pytest.approx(0.048)
    assert figures["transmit_latest_ns"] == pytest.approx(0.3395)
    assert figures["transmit_earliest_ns"] == pytest.approx(0.103)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_transmit_port_is_picked(order):
    # a core output and the worst gate bit each beat tx_nib on one figure, the core output must not count
    ports = ["port max tx_nib[0] clk_tx 150.0 400.0", "port max gate[1] clk_tx 90.0 380.0",
             "port min tx_nib[0] clk_tx 30.0 85.0", "port min gate[1] clk_tx 45.0 70.0",
             "port max dram_cmd[0] clk_core -5.0 900.0", "port min dram_cmd[0] clk_core 1.0 20.0"][::order]
    figures = flow.parse_timing(report([125.0], [12.5], ports=ports))
    assert figures["transmit_setup_slack_ns"] == pytest.approx(0.090)
    assert figures["transmit_hold_slack_ns"] == pytest.approx(0.030)
    assert figures["transmit_latest_ns"] == pytest.approx(0.400)
    assert figures["transmit_earliest_ns"] == pytest.approx(0.070)


@pytest.mark.parametrize("ports", [
    [],
    TRANSMIT_PORTS[:1],
    TRANSMIT_PORTS[1:],
    [line.replace("clk_tx", "clk_core") for line in TRANSMIT_PORTS],
    TRANSMIT_PORTS + ["port max tx_nib[1] clk_tx 210.5"],
    TRANSMIT_PORTS + ["port max tx_nib[1] clk_tx INF 339.5"],
    TRANSMIT_PORTS + ["port setup tx_nib[1] clk_tx 10.0 339.5"],
])
def test_missing_or_garbled_port_lines_fail(ports):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(report([125.0], [12.5], ports=ports))


# CONSTRAINT CHECK
# Lines as OpenSTA 3.1.0 prints them for a register on an undefined clock, an output without a delay and an
# exception on a missing instance.

UNCLOCKED = ["Warning: There is 1 unclocked register/latch pin.", "  third/CLK"]
UNCONSTRAINED = ["Warning: There is 1 unconstrained endpoint.", "  q2"]
EMPTY_EXCEPTION = ["Warning 349: constraint.sdc line 1, instance 'nothing*' not found.",
                   "Warning 471: constraint.sdc line 1, no valid objects specified for -from."]


def test_clean_check_passes():
    assert flow.parse_timing(report([10.0], [5.0]))["cells"] == 120


@pytest.mark.parametrize("check, named", [(UNCONSTRAINED, "q2"), (UNCLOCKED, "third/CLK"),
                                          (UNCLOCKED + UNCONSTRAINED, "unclocked register")])
def test_check_item_fails(check, named):
    with pytest.raises(flow.FlowError, match=named):
        flow.parse_timing(report([10.0], [5.0], check=check))


def test_exception_on_nothing_fails():
    with pytest.raises(flow.FlowError, match="read_sdc reports 2 lines: Warning 349"):
        flow.parse_timing(report([10.0], [5.0], sdc=EMPTY_EXCEPTION))


@pytest.mark.parametrize("cut", [
    lambda text: text.replace("check_setup start", "").replace("check_setup end", ""),
    lambda text: text.replace("read_sdc start", "").replace("read_sdc end", ""),
    lambda text: text.split("check_setup end")[0],
    lambda text: text + "\ncheck_setup start\ncheck_setup end",
])
def test_missing_or_cut_check_fails(cut):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(cut(report([10.0], [5.0])))


# ROUTE LOG

@pytest.mark.parametrize("counts, last", [((57, 3, 0), 0), ((0, 3), 3)])
def test_last_violation_count(counts, last):
    log = "\n".join(f"[INFO DRT-0199]   Number of violations = {n}." for n in counts)
    assert flow.parse_violations("[INFO DRT-0195] Start detail routing.\n" + log) == last


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_violations("[INFO DRT-0195] Start detail routing.\n[INFO DRT-0267] cpu time = 00:00:01")


# SYNTHESIS STATISTICS

def synth_stat(lines, total=None, top="dq_ctrl"):
    body = [f"     {count}  {area}   {name}" for count, area, name in lines]
    total = sum(count for count, _, _ in lines) if total is None else total
    return "\n".join(["20. Printing statistics.", "", f"=== {top} ===", "",
                      "    1234        - wires", f"    {total}  99.5 cells", *body, "",
                      "   Chip area for module '\\dq_ctrl': 99.5"])


def test_synth_cells_and_flops():
    text = synth_stat([(7, "0.7", "INVx1_ASAP7_75t_R"), (3, "2E+03", "DFFASRHQNx1_ASAP7_75t_R"),
                       (2, "0.5", "DFFHQNx1_ASAP7_75t_R"), (11, "1.1", "NAND2x1_ASAP7_75t_L")])
    assert flow.parse_synth_stat(text) == {"cells": 23, "flops": 5}


def test_synth_stat_of_another_module_is_not_read():
    text = synth_stat([(5, "1.0", "INVx1_ASAP7_75t_R")], top="other") + "\n" + \
        synth_stat([(9, "1.0", "INVx1_ASAP7_75t_R"), (4, "1.0", "DFFHQNx1_ASAP7_75t_R")])
    assert flow.parse_synth_stat(text) == {"cells": 13, "flops": 4}


@pytest.mark.parametrize("text", [
    "",
    synth_stat([(5, "1.0", "INVx1_ASAP7_75t_R")], top="other"),
    synth_stat([(5, "1.0", "INVx1_ASAP7_75t_R")], total=6),
    synth_stat([(5, "1.0", "INVx1_ASAP7_75t_R")]).replace("5  1.0", "five  1.0"),
    synth_stat([(5, "1.0", "INVx1_ASAP7_75t_R")]).replace("99.5 cells", "many cells"),
    synth_stat([]),
])
def test_missing_or_garbled_synth_stat_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_synth_stat(text)


# TIMER SESSION

TINY_NETLIST = """module tiny (clk, d, q);
  input clk, d;
  output q;
  wire a, b;
  DFFHQNx1_ASAP7_75t_R first (.CLK(clk), .D(d), .QN(a));
  INVx1_ASAP7_75t_R middle (.A(a), .Y(b));
  DFFHQNx1_ASAP7_75t_R second (.CLK(clk), .D(b), .QN(q));
endmodule
"""


def tiny_report(tmp_path, period, output_delay=True, extra=""):
    netlist = tmp_path / "tiny.v"
    netlist.write_text(TINY_NETLIST)
    sdc = tmp_path / f"tiny_{period}.sdc"
    sdc.write_text(f"create_clock -name clk -period {period} [get_ports clk]\n"
                   "set_input_delay -clock clk 20 [get_ports d]\n" +
                   ("set_output_delay -clock clk 20 [get_ports q]\n" if output_delay else "") + extra)
    script = tmp_path / f"tiny_{period}.tcl"
    script.write_text(flow.timing_script(TYPICAL_LIBRARIES, netlist, None, sdc=sdc, top="tiny"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def tiny_slacks(tmp_path, period):
    return flow.parse_timing(tiny_report(tmp_path, period), transmit_clock="clk")


def test_timer_session_moves_with_the_period(tmp_path):
    short = tiny_slacks(tmp_path, 300)
    long = tiny_slacks(tmp_path, 500)
    assert long["setup_slack_ns"] - short["setup_slack_ns"] == pytest.approx(0.2, abs=1e-4)
    assert long["hold_slack_ns"] == pytest.approx(short["hold_slack_ns"], abs=1e-4)
    assert short["cells"] == 3

    # q is launched by the second flop, so its arrival is that flop's clock to output, whatever the period
    assert long["transmit_setup_slack_ns"] - short["transmit_setup_slack_ns"] == pytest.approx(0.2, abs=1e-4)
    assert long["transmit_latest_ns"] == pytest.approx(short["transmit_latest_ns"], abs=1e-6)
    assert 0.01 < short["transmit_earliest_ns"] <= short["transmit_latest_ns"] < 0.1
    assert short["transmit_setup_slack_ns"] == pytest.approx(0.3 - 0.02 - short["transmit_latest_ns"], abs=1e-4)


def test_timer_session_fails_on_an_unconstrained_output(tmp_path):
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.parse_timing(tiny_report(tmp_path, 500, output_delay=False))


def test_timer_session_fails_on_an_exception_that_matches_nothing(tmp_path):
    with pytest.raises(flow.FlowError, match="read_sdc reports"):
        flow.parse_timing(tiny_report(tmp_path, 500, extra="set_false_path -to [get_cells nothing*]\n"))
