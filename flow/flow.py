#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN_CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
DESIGN = "dq_ctrl"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
TRANSMIT_CLOCK = "clk_tx"  # every output timed on it feeds a ser4
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
FLOW_MINUTES = 150  # a guard against a hung tool, beside the bench's own time-out
STA_MINUTES = 5


class FlowError(Exception):
    pass


# REPORT PARSING

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNIT_LINE = re.compile(rf"^unit ({NUMBER}) s$")
SLACK_LINE = re.compile(rf"^slack (max|min) (\S+) ({NUMBER})$")
COUNT_LINE = re.compile(rf"^cells (\d+) area ({NUMBER})$")
PORT_LINE = re.compile(rf"^port (max|min) (\S+) (\S+) ({NUMBER}) ({NUMBER})$")
VIOLATION_LINE = re.compile(r"Number of violations = (\d+)")
STAT_TOTAL = re.compile(rf"^\s*(\d+)\s+({NUMBER})\s+cells$")
STAT_CELL = re.compile(rf"^\s*(\d+)\s+({NUMBER})\s+(\S+_ASAP7_\S+)$")
SEQUENTIAL = re.compile(r"^(DFF|DHL|DLL|SDF|ICG)")
QUIET_SECTIONS = ("read_sdc", "check_setup")


def parse_quiet_section(text, name):
    """Fails on a missing or cut section of the timing report, or on any line inside it."""
    lines = [line.strip() for line in text.splitlines()]
    start_marker, end_marker = f"{name} start", f"{name} end"
    starts = lines.count(start_marker)
    if starts != 1:
        raise FlowError(f"{starts} {name} sections in the timing report, expected one")
    start = lines.index(start_marker)
    if end_marker not in lines[start + 1:]:
        raise FlowError(f"the {name} section of the timing report is cut short")
    end = lines.index(end_marker, start + 1)
    items = [line for line in lines[start + 1:end] if line]
    if items:
        shown = "; ".join(items[:6]) + ("; ..." if len(items) > 6 else "")
        raise FlowError(f"{name} reports {len(items)} lines: {shown}")


def parse_timing(text, transmit_clock=TRANSMIT_CLOCK):
    """Worst setup and hold slack in ns, cell count and area from the output of timing.tcl, and the transmit
    ports' worst slacks with their latest and earliest data arrival in ns."""
    for name in QUIET_SECTIONS:
        parse_quiet_section(text, name)
    unit = None
    slacks = {"max": [], "min": []}
    ports = {"max": [], "min": []}
    cells = area = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("unit "):
            match = UNIT_LINE.match(line)
            if not match:
                raise FlowError(f"unparsed unit line: {line!r}")
            unit = float(match.group(1))
        elif line.startswith("slack "):
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowError(f"unparsed slack line: {line!r}")
            slacks[match.group(1)].append(finite(match.group(3), line))
        elif line.startswith("port "):
            match = PORT_LINE.match(line)
            if not match:
                raise FlowError(f"unparsed port line: {line!r}")
            if match.group(3) == transmit_clock:
                ports[match.group(1)].append((finite(match.group(4), line), finite(match.group(5), line)))
        elif line.startswith("cells "):
            match = COUNT_LINE.match(line)
            if not match:
                raise FlowError(f"unparsed cell line: {line!r}")
            cells, area = int(match.group(1)), float(match.group(2))
    if unit is None:
        raise FlowError("no time unit in the timing report")
    if not 1e-13 < unit < 1e-8:
        raise FlowError(f"implausible time unit {unit} s")
    for delay in ("max", "min"):
        if not slacks[delay]:
            raise FlowError(f"no {delay} path in the timing report")
        if not ports[delay]:
            raise FlowError(f"no {delay} path to a port on {transmit_clock} in the timing report")
    if cells is None or cells == 0:
        raise FlowError("no cell count in the timing report")
    scale = unit / 1e-9
    return {
        "setup_slack_ns": min(slacks["max"]) * scale,
        "hold_slack_ns": min(slacks["min"]) * scale,
        "transmit_setup_slack_ns": min(slack for slack, _ in ports["max"]) * scale,
        "transmit_hold_slack_ns": min(slack for slack, _ in ports["min"]) * scale,
        "transmit_latest_ns": max(arrival for _, arrival in ports["max"]) * scale,
        "transmit_earliest_ns": min(arrival for _, arrival in ports["min"]) * scale,
        "cells": cells,
        "area_um2": area,
    }


def finite(text, line):
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"value out of range: {line!r}")
    return value


def parse_violations(text):
    """Violations after the detailed router's last iteration, from its log."""
    counts = VIOLATION_LINE.findall(text)
    if not counts:
        raise FlowError("no violation count in the route log")
    return int(counts[-1])


def parse_synth_stat(text, top=DESIGN):
    """Cells and flops of the top module from the synthesis statistics (synth_stat.txt)."""
    lines = text.splitlines()
    try:
        start = lines.index(f"=== {top} ===")
    except ValueError:
        raise FlowError(f"no statistics of {top} in the synthesis report") from None
    total = None
    counts = {}
    for line in lines[start + 1:]:
        if line.startswith("==="):
            break
        if line.strip().endswith(" cells"):
            match = STAT_TOTAL.match(line)
            if not match:
                raise FlowError(f"unparsed cell total: {line!r}")
            total = int(match.group(1))
        elif "_ASAP7_" in line:
            match = STAT_CELL.match(line)
            if not match:
                raise FlowError(f"unparsed cell line: {line!r}")
            counts[match.group(3)] = counts.get(match.group(3), 0) + int(match.group(1))
    if total is None or not counts:
        raise FlowError("no cell count in the synthesis report")
    if sum(counts.values()) != total:
        raise FlowError(f"cell lines add up to {sum(counts.values())}, the total says {total}")
    flops = sum(count for name, count in counts.items() if SEQUENTIAL.match(name))
    return {"cells": total, "flops": flops}


# ORFS RUN

def make_command(flow_home, work_home, cores, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={work_home}",
            f"NUM_CORES={cores}", *targets]


running = []


def stop_running(signal_number, frame):
    for process in running:
        os.killpg(process.pid, signal.SIGKILL)
    sys.exit(f"flow stopped by signal {signal_number}")


def run(command, log_path, env, deadline):
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"no time left for {' '.join(command[:4])}")

    # Each tool runs in its own process group, so a time-out or a signal stops the whole tree below make.
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=ROOT,
                                   start_new_session=True)
        running.append(process)
        try:
            code = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"time-out, see {log_path}")
        finally:
            running.remove(process)
    if code != 0:
        raise FlowError(f"exit {code}, see {log_path}")


def library_files(flow_home, work_home, cores, env, corner):
    name = f"{corner.upper()}_LIB_FILES"
    output = subprocess.run(make_command(flow_home, work_home, cores, f"print-{name}"), env=env, cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    for line in output.stdout.splitlines():
        if line.startswith(f"{name}:"):
            files = line.split(":", 1)[1].split()
            if files and all(Path(f).is_file() for f in files):
                return files
    raise FlowError(f"cannot read {name} from the flow")


# TIMING

def timing_script(libraries, netlist, spef, sdc=SDC, top=DESIGN):
    reads = "\n".join(f"read_liberty {path}" for path in libraries)
    parasitics = f"read_spef {spef}" if spef else ""
    return f"""{reads}
read_verilog {netlist}
link_design {top}
{parasitics}
set ::clock_tree_built 1

# An exception that matches nothing is only a warning of read_sdc, and check_setup does not list it.
puts "read_sdc start"
read_sdc {sdc}
puts "read_sdc end"

# A load set after the parasitics is timed wrongly until they are read again.
{parasitics}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay {DERATE_EARLY}
set_timing_derate -late -cell_delay -net_delay {DERATE_LATE}

puts "unit [sta::unit_scale time] s"
foreach delay {{max min}} {{
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] {{
    set clock [get_property $path_end endpoint_clock]
    set clock_name [expr {{$clock eq "" ? "none" : [get_property $clock name]}}]
    puts "slack $delay $clock_name [get_property $path_end slack]"
  }}
}}

# OUTPUT PORTS
# The worst path to every output, with its data arrival, so that the transmit ports' launch times can be read.
foreach delay {{max min}} {{
  foreach path_end [find_timing_paths -path_delay $delay -to [all_outputs] -group_path_count 100000] {{
    set clock [get_property $path_end endpoint_clock]
    set clock_name [expr {{$clock eq "" ? "none" : [get_property $clock name]}}]
    set arrival [get_property [lindex [get_property $path_end points] end] arrival]
    set port [get_full_name [get_property $path_end endpoint]]
    puts "port $delay $port $clock_name [get_property $path_end slack] $arrival"
  }}
}}

set area 0.0
set count 0
foreach cell [get_cells *] {{
  set area [expr {{$area + [get_property [get_property $cell liberty_cell] area]}}]
  incr count
}}
puts "cells $count area $area"

report_checks -path_delay max -group_path_count 5 -fields {{slew cap fanout}} -digits 1
report_checks -path_delay min -group_path_count 5 -digits 1

# Any line between the markers fails the bench, and a missing end marker shows a cut report.
puts "check_setup start"
check_setup -verbose
puts "check_setup end"
"""


def time_corner(corner, libraries, results, out, env):
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    script = out / f"timing_{corner}.tcl"
    script.write_text(timing_script(libraries, netlist, spef))
    report = out / f"timing_{corner}.rpt"
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], report, env,
        time.monotonic() + 60 * STA_MINUTES)
    return parse_timing(report.read_text())


# MAIN

def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/flow")
    # Every core of the machine: in the sign-off the flow starts after the corner benches have taken the first
    # slots, and it runs alone once the lane bench ends.
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--synth-only", action="store_true", help="stop after synthesis and count its cells")
    args = parser.parse_args()

    for signal_number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(signal_number, stop_running)

    out = Path(os.environ.get("SIGNOFF_DIR") or args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work_home = out / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    results = work_home / "results" / "asap7" / DESIGN / "base"
    logs = work_home / "logs" / "asap7" / DESIGN / "base"
    start = time.monotonic()

    try:
        for tool in ("make", "sta", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS at {flow_home}")

        # PLACE AND ROUTE
        deadline = start + 60 * FLOW_MINUTES
        for stage in STAGES[:1] if args.synth_only else STAGES:
            stage_start = time.monotonic()
            run(make_command(flow_home, work_home, args.cores, stage), out / f"{stage}.log", env, deadline)
            print(f"# {stage} done in {time.monotonic() - stage_start:.0f} s", file=sys.stderr)
            if stage == "synth":
                stat = work_home / "reports" / "asap7" / DESIGN / "base" / "synth_stat.txt"
                if not stat.is_file():
                    raise FlowError(f"missing {stat}")
                synthesis = parse_synth_stat(stat.read_text())
        if args.synth_only:
            print(f"cells_synth = {synthesis['cells']}")
            print(f"flops_synth = {synthesis['flops']}")
            print(f"cpu_s = {cpu_seconds():.0f}")
            return 0

        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"missing {route_log}")
        violations = parse_violations(route_log.read_text())

        # SIGN-OFF TIMING
        figures = {}
        for corner in CORNERS:
            libraries = library_files(flow_home, work_home, args.cores, env, corner)
            figures[corner] = time_corner(corner, libraries, results, out, env)
        if figures["slow"]["cells"] != figures["fast"]["cells"]:
            raise FlowError("the two corners read different netlists")
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
    for corner in CORNERS:
        for name in ("transmit_setup_slack", "transmit_hold_slack", "transmit_latest", "transmit_earliest"):
            print(f"{name}_{corner}_ns = {figures[corner][name + '_ns']:.4f}")
    print(f"violations = {violations}")
    print(f"cells_synth = {synthesis['cells']}")
    print(f"flops_synth = {synthesis['flops']}")
    print(f"cells = {figures['slow']['cells']}")
    print(f"area_um2 = {figures['slow']['area_um2']:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
