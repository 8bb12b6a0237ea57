#!/usr/bin/env python3
import argparse
import copy
import dataclasses
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import nominal  # noqa: E402
from model import tables as model_tables  # noqa: E402
from model.tables import TableError  # noqa: E402
from tb import dram, measure, spice, zq  # noqa: E402
from tb import delay as delay_bench  # noqa: E402
from tb import tables as table_decks  # noqa: E402
from tb.measure import MeasureError  # noqa: E402
from tb.spice import Corner, DeckError, control_deck, echoed_rows, run, supply, tie, wires  # noqa: E402
from tb.logic import run as logic  # noqa: E402

SIGMA = 10e-3  # threshold offset of every device, one sigma
SEEDS = {"slicer": 1000, "rdqs_rx": 2000, "zq_cal": 3000, "dly_line": 4000}
SLICER_SAMPLES = 40  # lanes 0 to 9 of the logic's 16
RX_SAMPLES = 40
ZQ_SAMPLES = 6


class MismatchError(RuntimeError):
    pass


# SAMPLES

def device_offsets(seed, count, sigma=SIGMA):
    """Threshold offsets in volts for count devices, drawn from a normal distribution for one fixed seed."""
    if count < 1:
        raise MismatchError(f"no devices to draw offsets for (seed {seed})")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


# FLATTENING
# A sampled cell is one subcircuit of device lines: the cell's own devices first, in their order, then each X
# instance expanded in turn, recursively. The own devices keep the draws they had before sub-instances were
# sampled. An expanded device is named after its instance path (Nxzq_leg.xpu_and.Nnand_pa) and its inner nets
# likewise (xzq_leg.xpu_and.out_n), which are the names that ngspice gives the unflattened hierarchy, so a probe
# such as v(xzq.xzq_leg.pu_common) reaches the same net.
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
GLOBAL_NETS = {"0"}


@dataclasses.dataclass
class Subcircuit:
    header: str
    ports: list
    defaults: dict
    body: list


def subcircuits(netlist):
    """Every subcircuit of the netlist by lower-case name. A name defined twice must have the same text twice (the
    cells file repeats a child that several cells include)."""
    found, texts = {}, {}
    lines = netlist.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            index += 1
            continue
        if len(words) < 2:
            raise MismatchError(f"line {index + 1}: a .subckt line without a name")
        end = next((later for later in range(index + 1, len(lines))
                    if lines[later].split()[:1] and lines[later].split()[0].lower() in (".ends", ".subckt")), None)
        if end is None or lines[end].split()[0].lower() != ".ends":
            raise MismatchError(f"{words[1]} has no .ends line")
        name = words[1].lower()
        ports = [word for word in words[2:] if "=" not in word]
        defaults = {}
        for word in words[2 + len(ports):]:
            match = PARAMETER.fullmatch(word)
            if not match:
                raise MismatchError(f"{name}: unreadable header field {word!r}")
            defaults[match[1].lower()] = unbraced(match[2])
        body = [line.strip() for line in lines[index + 1:end]]
        text = "\n".join([" ".join(words[2:]), *body])
        if name in texts and texts[name] != text:
            raise MismatchError(f"two different definitions of {name} in the netlist")
        texts[name] = text
        found[name] = Subcircuit(" ".join(words[2:]), ports, defaults, body)
        index = end + 1
    return found


def unbraced(value):
    return value[1:-1] if value.startswith("{") and value.endswith("}") else value


def substituted(field, values):
    """A field with the subcircuit's parameters put in: in a braced expression each name becomes its value in
    parentheses, and a bare parameter value (nfin=nand) becomes the value itself."""
    def inside(match):
        return "{" + re.sub(r"(?<![\w.])[A-Za-z_]\w*", lambda name: f"({values[name[0].lower()]})"
                            if name[0].lower() in values else name[0], match[1]) + "}"
    field = re.sub(r"\{([^{}]*)\}", inside, field)
    match = PARAMETER.fullmatch(field)
    if match and match[2].lower() in values:
        field = f"{match[1]}={values[match[2].lower()]}"
    return field


def flattened_body(cells, cell, path="", nets=None, values=None, stack=()):
    """Device lines of one subcircuit with every sub-instance expanded; returns the lines and the number of
    instances expanded."""
    if cell not in cells:
        raise MismatchError(f"{stack[-1] if stack else cell}: no subcircuit {cell} in the netlist")
    if cell in stack:
        raise MismatchError(f"{' > '.join(stack + (cell,))}: a subcircuit holds itself")
    definition = cells[cell]
    nets = nets or {}
    values = values or {}

    def net(name):
        if name in GLOBAL_NETS:
            return name
        return nets.get(name.lower(), f"{path}{name}")

    own, expanded, instances = [], [], 0
    for line in definition.body:
        if not line or line[0] == "*":
            continue
        if line[0] == "+":
            raise MismatchError(f"{cell}: continuation lines are not read")
        if "$" in line or ";" in line:
            raise MismatchError(f"{cell}: an end-of-line comment in {line.split()[0]}")
        fields = line.split()
        kind = fields[0][0].upper()
        name = f"{fields[0][0]}{path}{fields[0]}" if path else fields[0]
        if kind == "X":
            positional = [field for field in fields[1:] if "=" not in field]
            child = positional[-1].lower()
            given = {}
            for field in fields[1 + len(positional):]:
                match = PARAMETER.fullmatch(field)
                if not match:
                    raise MismatchError(f"{cell}: unreadable field {field!r} in {fields[0]}")
                if match[1].lower() == "m":
                    raise MismatchError(f"{cell}: {fields[0]} has a multiplier, which is not flattened")
                value = match[2]
                given[match[1].lower()] = values.get(value.lower(), unbraced(substituted(value, values)))
            if child not in cells:
                raise MismatchError(f"{cell}: no subcircuit {child} in the netlist")
            ports = cells[child].ports
            if len(positional) - 1 != len(ports):
                raise MismatchError(f"{cell}: {fields[0]} has {len(positional) - 1} nets for {len(ports)} ports "
                                    f"of {child}")
            unknown = sorted(set(given) - set(cells[child].defaults))
            if unknown:
                raise MismatchError(f"{cell}: {fields[0]} sets {', '.join(unknown)}, which {child} does not take")
            inner = {port.lower(): net(outer) for port, outer in zip(ports, positional[:-1])}
            lines, count = flattened_body(cells, child, f"{path}{fields[0].lower()}.", inner,
                                          {**cells[child].defaults, **given}, stack + (cell,))
            expanded += lines
            instances += 1 + count
        elif kind in "NM":
            positional = [field for field in fields[1:] if "=" not in field]
            terminals = [net(field) for field in positional[:-1]]
            rest = [substituted(field, values) for field in fields[1 + len(positional) - 1:]]
            own.append(" ".join([name, *terminals, *rest]))
        elif kind in "RCL":
            if len(fields) < 4:
                raise MismatchError(f"{cell}: {fields[0]} has no value")
            own.append(" ".join([name, net(fields[1]), net(fields[2]),
                                 *[substituted(field, values) for field in fields[3:]]]))
        else:
            raise MismatchError(f"{cell}: cannot flatten {fields[0]}")
    return own + expanded, instances


def flattened_cell(netlist, cell):
    """The cell as one subcircuit of device lines; returns its lines and the number of sub-instances expanded."""
    cells = subcircuits(netlist)
    name = cell.lower()
    if name not in cells:
        raise MismatchError(f"0 definitions of {cell} in the netlist")
    body, instances = flattened_body(cells, name)
    names = [line.split()[0].lower() for line in body]
    if len(set(names)) != len(names):
        raise MismatchError(f"{cell}: flattening gave two elements of the same name")
    return [f".subckt {cell} {cells[name].header}", *body, f".ends {cell}"], instances


def sampled_cell(netlist, cell, name, seed):
    """A flattened copy of the cell named name whose every device carries its own delvtrand; returns the text, the
    offsets and the number of sub-instances that were expanded."""
    lines, instances = flattened_cell(netlist, cell)
    devices = [index for index, line in enumerate(lines[1:-1], start=1) if line[:1] in "NnMm"]
    offsets = device_offsets(seed, len(devices))
    out = list(lines)
    out[0] = " ".join([".subckt", name, *lines[0].split()[2:]])
    out[-1] = f".ends {name}"
    for index, offset in zip(devices, offsets):
        if SAMPLED_FIELD.search(lines[index]):
            raise MismatchError(f"{cell}: {lines[index].split()[0]} already has a delvtrand")
        out[index] = f"{lines[index]} delvtrand={offset:.6g}"
    return "\n".join(out), offsets, instances


SAMPLED_FIELD = re.compile(r"\bdelvt(o|rand)\s*=", re.I)


def sample_name(cell, index):
    return f"{cell}_s{index}"


def write_samples(corner, cells, beside=None, name="samples.spice"):
    """Per-sample copies of each cell beside the corner's netlist (or the netlist beside); a corner whose netlist
    has them as well."""
    netlist = corner.netlist.read_text()
    texts = [f".include {beside or corner.netlist}"]
    offsets = {}
    for cell, count in cells.items():
        for index in range(count):
            text, drawn, _ = sampled_cell(netlist, cell, sample_name(cell, index), SEEDS[cell] + index)
            texts.append(text)
            offsets[sample_name(cell, index)] = drawn
    sampled = copy.copy(corner)
    sampled.netlist = corner.folder / name
    sampled.netlist.write_text("\n".join(texts) + "\n")
    return sampled, offsets


def merged_odt(corner):
    """A corner whose netlist is the corner's own with the ODT's six legs solved as one."""
    merged = copy.copy(corner)
    merged.netlist = corner.folder / "cells_odt.spice"
    merged.netlist.write_text(spice.merged_units(corner.netlist.read_text(), ["odt"]))
    return merged


# SLICER THRESHOLD

# Each slicer's model is measured at three codes. The residual's window is centred on the sample's model at the
# trim found.
SLICER_TABLE_CODES = (0, 32, 63)
SLICER_TABLE_WINDOW = 0.2
SLICER_TABLE_STEPS = 9
RESIDUAL_WINDOW = 0.02
RESIDUAL_STEPS = 7
SLICER_EDGE = 20e-12

# Each corner reads the decision about 36 ps after q and qb settled within 0.16 mV of the trip (103 ps after the
# edge at ss, 95 ps at tt and 74 ps at ff). A corner not listed reads as ss does.
SLICER_READ = {"tt": 130e-12, "ff": 110e-12}
SLICER_READ_SLOWEST = 140e-12


def slicer_trips(corner, name, instances, window, steps, widened=False, clamp=False):
    """Input-referred threshold of each (cell, trim code, centre) slicer, found together by bisection on the pad
    level within centre +- window, one decision a step. Each slicer has its own pad and reference sources and
    the gates of a dfe_mux input on each output."""
    reference = corner.vddq / 4
    read = SLICER_READ.get(corner.name, SLICER_READ_SLOWEST)
    body = [supply("lane", "vdd_lane", corner.vdd), ".option klu",
            f"Vck ck_src 0 pulse(0 {corner.vdd:.6g} {SLICER_EDGE:.6g} 17p 17p 139p {spice.PERIOD:.6g})"]
    control = []
    nets = []
    for index, (cell, code, centre) in enumerate(instances):
        body += table_decks.slicer_fixture(index, reference, code, f"X{index}", cell)
        nets += [f"inp{index}", f"inn{index}", f"ck{index}", f"q{index}", f"qb{index}", f"load_q{index}",
                 f"load_qb{index}"]
        control += [f"set low{index} = {centre - window:.6g}", f"set high{index} = {centre + window:.6g}"]
    body.append(wires(nets))
    body.append(nodesets(corner, name, body, [centre for _, _, centre in instances]))

    # one decision on the clock edge, read a corner's own time later, each from its own operating point
    for _ in range(steps):
        for index in range(len(instances)):
            control += [f"let mid{index} = ($low{index} + $high{index})/2", f"alterparam dv{index} = $&mid{index}"]
        control += ["reset", f"tran 1p {(SLICER_EDGE + read) * 1e12:g}p", "strcmp unsolved $curplot const",
                    "if $unsolved = 0", "echo Error: no transient at this step", "quit", "end"]
        for index in range(len(instances)):
            control += [
                f"let decision = v(q{index})[length(v(q{index}))-1] - v(qb{index})[length(v(qb{index}))-1]",
                "if decision gt 0", f"set high{index} = \"$&mid{index}\"", "else",
                f"set low{index} = \"$&mid{index}\"", "end"]
        control.append("destroy all")
    control += [f"echo TRIP {index} $low{index} $high{index}" for index in range(len(instances))]
    run(corner, name, control_deck(corner, "sampled slicer thresholds", "\n".join(body), control))
    rows = echoed_rows(corner, name, "TRIP", 2, range(len(instances)))
    trips = [(rows[index][0] + rows[index][1]) / 2 if inside(rows[index], centre, window) else None
             for index, (_, _, centre) in enumerate(instances)]

    # A slicer outside its window is measured again in a window three times as wide. One sample at ff tripped
    # above 0.3 V at trim code 63, three times its nominal threshold there, and above 0.7 V in the wider window:
    # the trim alone decides that slicer. With clamp, such a point stands at the end of the wider window, which
    # keeps the sign that the search needs.
    again = [index for index, trip in enumerate(trips) if trip is None]
    if again and not widened:
        wider = slicer_trips(corner, f"{name}w", [instances[index] for index in again], 3 * window, steps + 2,
                             widened=True, clamp=clamp)
        for index, trip in zip(again, wider):
            trips[index] = trip
    elif again and clamp:
        for index in again:
            centre = instances[index][2]
            trips[index] = centre + window if rows[index][1] > centre else centre - window
    elif again:
        raise MismatchError(f"{name}: slicer {again[0]} lies outside {instances[again[0]][2] * 1e3:.2f} +- "
                            f"{window * 1e3:g} mV")
    return trips


def nodesets(corner, name, body, levels):
    """.nodeset lines that hold every node of the deck at its operating point with each pad at reference + level.

    Without it, every step's operating point took gmin stepping, about half of the CPU of a slicer search. The
    operating point is found once here, and each step's Newton iteration then starts from it and converges
    directly. Device-internal nodes are left to the solver. Note that a search repeats only to about one step of
    its bisection: at tt the trips of 3 of 8 slicers moved by 0.5 to 0.8 mV against searches that found every
    step's operating point by gmin stepping, although both operating points agreed within 2 uV on every node."""
    control = [f"alterparam dv{index} = {level:.6g}" for index, level in enumerate(levels)]
    control += ["reset", "op", "print all"]
    run(corner, f"{name}_op", control_deck(corner, "slicer operating point", "\n".join(body), control))
    values = operating_point((corner.folder / f"{name}_op.log").read_text(errors="replace"))
    missing = [f"q{index}" for index in range(len(levels)) if f"q{index}" not in values]
    if missing:
        raise DeckError(f"{name}_op: no operating point for {', '.join(missing)}")
    return "\n".join(nodeset_lines(values))


def nodeset_lines(values, per_line=40):
    nodes = list(values.items())
    return [".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in nodes[start:start + per_line])
            for start in range(0, len(nodes), per_line)]


OP_LINE = re.compile(rf"^([A-Za-z_][\w.]*) = ({spice.NUMBER})$")


def operating_point(log):
    """Node voltages printed by 'print all', by node. Branch currents and device-internal nodes, whose names hold a
    '#', are left out."""
    values = {}
    for line in log.splitlines():
        match = OP_LINE.fullmatch(line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def in_halves(measurement, corner, name, instances, *args):
    """A measurement on many instances in one deck, run again in two halves, recursively, if the deck fails.

    A deck of many slicers can fail to find its operating point at a step (at tt, gmin and source stepping both
    gave up on 26 slicers that each solved alone). The instances do not interact, so the halves give the same
    values. A single instance that fails fails the bench."""
    try:
        return measurement(corner, name, instances, *args)
    except DeckError:
        if len(instances) < 2:
            raise
    half = len(instances) // 2
    return (in_halves(measurement, corner, f"{name}a", instances[:half], *args)
            + in_halves(measurement, corner, f"{name}b", instances[half:], *args))


def inside(bounds, centre, window):
    """Whether a bisection's final bounds lie within centre +- window; one that stayed at an end has no answer.

    The ends are compared with a margin of a millionth of the window, because a bound that never moved comes back
    as printed text and the window's ends are sums in floating point."""
    low, high = bounds
    margin = window * 1e-6
    return centre - window + margin < low < high < centre + window - margin


# ZQ COMPARATOR OFFSET

ZQ_WINDOW = 0.016
ZQ_STEPS = 6

# The bisection moves the 240 ohm's far end with alter, not alterparam, because after a reset the operating point
# of the 851-device block needs gmin stepping and took up to 90 s at ss. A first deck finds the nominal pull-down
# code and the operating point at the window's centre, and the search deck holds every node there with .nodeset,
# so each step's operating point converges without gmin stepping. Each decision reads cmp 260 ps after the clock
# edge at a 4 ps cap. At tt the output settled 120 ps after the edge for 0.25 mV, and five of six samples ended
# their search in the same step as at 2 ps over 450 ps. The sixth ended one step (0.5 mV) lower. The bench's edge
# stays at 100 ps: moved to 20 ps it saved about 9 CPU s, but at ff two samples ended one search step apart.
ZQ_START = zq.NOMINAL_PD_CODE + """\
alter vpd_code dc = $pd_nominal
let top = VDDQ - 2*$start_level
alter @vzq_top[pwl] = [ 0 $&top 1n $&top ]
op
echo ZQSTART 0 $pd_nominal $start_level
print all
.endc
.end
"""

ZQ_CONTROL = """\
.control
set num_threads=1
option klu
alter vpd_code dc = PD_CODE
set start_level = START_LEVEL

* OFFSET IN SWAP 0
let low_shift = -2*$start_level - WINDOW
let high_shift = -2*$start_level + WINDOW
set first_low = "$&low_shift"
set first_high = "$&high_shift"
set low = "$&low_shift"
set high = "$&high_shift"
foreach step STEPS
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let top = VDDQ + $middle
  alter @vzq_top[pwl] = [ 0 $&top 1n $&top ]
  tran 4p 360p
  let last = length(v(cmp)) - 1
  let cmp_high = v(cmp)[last] gt v(vdd)[0]/2
  set cmp_high = "$&cmp_high"
  if $cmp_high = 1
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end
let middle = ($low + $high)/2
let top = VDDQ + middle
alter @vzq_top[pwl] = [ 0 $&top 1n $&top ]
op
let trip = v(zq) - v(xzq.ref)
echo ZQ 0 $&trip $low $high $first_low $first_high
.endc
.end
"""

DUT_LINE = re.compile(r"^(Xzq\s.*\s)zq_cal\s*$", re.M)


def zq_circuit(corner, bench_text, cell):
    """The zq_cal block bench's circuit around the given cell."""
    lines = bench_text.splitlines()
    if ".control" not in lines:
        raise MismatchError("the zq_cal bench has no .control section")
    circuit = "\n".join(lines[1:lines.index(".control")])
    circuit, found = DUT_LINE.subn(rf"\g<1>{cell}", circuit)
    if found != 1:
        raise MismatchError(f"{found} zq_cal instances in the zq_cal bench")
    if not re.search(r"^Vzq_top\s", circuit, re.M) or not re.search(r"^Vpd_code\s", circuit, re.M):
        raise MismatchError("the zq_cal bench has no Vzq_top or Vpd_code source")
    return "\n".join([f".include {corner.header}", f".include {corner.netlist}", circuit])


def zq_start_deck(corner, bench_text, cell):
    """The nominal pull-down code, its level and the operating point at the centre of the offset search."""
    return "\n".join(["zq comparator operating point", zq_circuit(corner, bench_text, cell),
                      ZQ_START.replace("VDDQ", f"{corner.vddq:.6g}")])


def zq_deck(corner, bench_text, cell, start, values):
    """The circuit held at the operating point values, with an offset search in swap 0 only from the start
    (pull-down code, level) that zq_start_deck found."""
    code, level = start
    control = (ZQ_CONTROL.replace("PD_CODE", f"{code:d}").replace("START_LEVEL", f"{level!r}")
               .replace("WINDOW", f"{ZQ_WINDOW:g}").replace("VDDQ", f"{corner.vddq:.6g}")
               .replace("STEPS", " ".join(str(step + 1) for step in range(ZQ_STEPS))))
    return "\n".join(["sampled zq comparator offset", zq_circuit(corner, bench_text, cell),
                      *nodeset_lines(values), control])


def zq_offset(corner, cell, name):
    """Input-referred offset of one comparator (v(zq) - ref at its trip in swap 0), in volts."""
    bench = zq.BENCH.read_text()
    run(corner, f"{name}_op", zq_start_deck(corner, bench, cell))
    code, level = echoed_rows(corner, f"{name}_op", "ZQSTART", 2, [0])[0]
    if code != int(code) or not 0 <= code < 64:
        raise MismatchError(f"{name}_op: no nominal pull-down code ({code:g})")
    values = operating_point((corner.folder / f"{name}_op.log").read_text(errors="replace"))
    missing = [node for node in ("zq", "cmp", "xzq.ref") if node not in values]
    if missing:
        raise DeckError(f"{name}_op: no operating point for {', '.join(missing)}")
    run(corner, name, zq_deck(corner, bench, cell, (int(code), level), values))
    return zq_trip(echoed_rows(corner, name, "ZQ", 5, [0])[0], name)


def zq_trip(row, where):
    """The trip of an echoed 'trip low high first_low first_high' row; a search that ended at an end of its window
    has no answer."""
    trip, low, high, first_low, first_high = row
    if not first_low < low < high < first_high:
        raise MismatchError(f"{where}: the comparator trips outside its search window")
    return trip


# RECEIVER THRESHOLD

# The ramp runs at 0.1 mV/ps and turns 48 mV beyond the largest threshold of the samples (72.5 mV). Turning at
# 0.15 V, as before, or at 0.10 V gave the same thresholds within 0.00002 mV at tt, and so did a start at 1 ns.
RX_TABLE_CODES = (0, 31)
RX_RAMP_VOLTS = 0.12
RX_RAMP_START = 0.5e-9
RX_RAMP_TIME = 2.4e-9
RX_RAMP_TAIL = 0.2e-9


def ramp_threshold(t, v, level, start=RX_RAMP_START, span=RX_RAMP_TIME, volts=RX_RAMP_VOLTS):
    """Mean differential input at the output's crossings of level on the rising and the falling ramp.

    The input runs from -volts to +volts over span from start and back over the next span, so the receiver's
    delay moves the two crossings by opposite amounts and cancels in the mean.
    """
    found = measure.crossings(np.asarray(t), np.asarray(v), level, "both")
    up = found[(found > start) & (found < start + span)]
    down = found[(found > start + span) & (found < start + 2 * span)]
    if up.size != 1 or down.size != 1:
        raise MismatchError(f"{up.size} crossings on the rising ramp and {down.size} on the falling one")
    rising = -volts + 2 * volts * (up[0] - start) / span
    falling = volts - 2 * volts * (down[0] - start - span) / span
    return (rising + falling) / 2


def rx_thresholds(corner, name, instances, kind):
    """Input-referred threshold of each (cell, trim code) pair: rdqs_t - rdqs_c where the receiver's output
    crosses vdd/2, with both inputs ramped about a fixed common mode of vddq/4.

    The trim and enable inputs are tied to their rails. Through 1 kohm to a gate alone they were nodes of a few
    femtoseconds, at which decks at ff stopped with a time step too small."""
    common = corner.vddq / 4
    start, stop = RX_RAMP_START, RX_RAMP_START + 2 * RX_RAMP_TIME
    corners = [(0.0, -RX_RAMP_VOLTS), (start, -RX_RAMP_VOLTS), (start + RX_RAMP_TIME, RX_RAMP_VOLTS),
               (stop, -RX_RAMP_VOLTS)]
    body = [supply("strobe", "vdd_strobe", corner.vdd),
            dram.pwl_text([(t, common + x / 2) for t, x in corners], "Vt", "t_src"),
            dram.pwl_text([(t, common - x / 2) for t, x in corners], "Vc", "c_src"),
            f"Vgate gate_src 0 {corner.vdd:.6g}"]
    nets = []
    for index, (cell, code) in enumerate(instances):
        body += [f"Rt{index} t_src rdqs_t{index} 40", f"Rc{index} c_src rdqs_c{index} 40",
                 f"Xrx{index} rdqs_t{index} rdqs_c{index} 0 {tie(code, 5, 'vdd_strobe')} gate_src clk{index} "
                 f"raw{index} vdd_strobe 0 {cell}",
                 *line_gates(f"clk{index}", f"load{index}", "vdd_strobe"),
                 table_decks.RAW_LOAD.format(node=f"raw{index}")]
        nets += [f"rdqs_t{index}", f"rdqs_c{index}", f"clk{index}", f"load{index}", f"raw{index}"]
    body.append(wires(nets))
    vectors = [f"v(raw{index})" for index in range(len(instances))]
    text = spice.deck(corner, name, "sampled receiver thresholds", "\n".join(body), stop + RX_RAMP_TAIL, vectors,
                     kind=kind, uic=True)
    data = measure.read_wrdata(run(corner, name, text), vectors)
    thresholds = []
    for index, vector in enumerate(vectors):
        try:
            thresholds.append(ramp_threshold(data["time"], data[vector], corner.vdd / 2))
        except MismatchError as error:
            raise MismatchError(f"{name} receiver {index}: {error}") from None
    return thresholds


# At ff, five of eight receiver decks stopped at 5 ps with a time step too small (at an input, a trim input or an
# internal node, with a singular matrix at a device's thermal node), and one of eight at 4 ps, so ff starts at
# 4 ps. Every step from 3 to 5 ps gave the same thresholds within 0.03 mV.
RX_TABLE_KINDS = {"ff": "ramp"}


def rx_table_deck(corner, name, instances):
    """Receiver thresholds at the corner's step (5 ps, 4 ps at ff), or at 3 ps when that deck fails."""
    try:
        return rx_thresholds(corner, name, instances, RX_TABLE_KINDS.get(corner.name, "slow"))
    except DeckError:
        return rx_thresholds(corner, f"{name}f", instances, "delay")


def line_gates(clock, prefix, supply_net):
    """The gates of the delay line's input inverter, which is what a receiver's clock output drives."""
    return [f"N{prefix}n {prefix} {clock} 0 0 nmos_rvt nfin=1 l=20n",
            f"N{prefix}p {prefix} {clock} {supply_net} {supply_net} pmos_rvt nfin=1 l=20n"]


def line_input(clock, prefix, supply_net):
    """The delay line's first two stages as the load of a receiver's clock output."""
    return [f"X{prefix}a {clock} {prefix}_tap0 {supply_net} 0 dly_line_stage",
            f"X{prefix}b {prefix}_tap0 {prefix}_tap1 {supply_net} 0 dly_line_stage"]


# RECEIVER DUTY-CYCLE ERROR

DCD_CYCLES = 9
DCD_SKIP_CYCLES = 4
DCD_KIND = "delay"
STROBE_START = 0.3e-9


def duty_error(t, v, level, start, stop, least=4):
    """Half the difference of mean high and mean low time of a clock between start and stop, which is its falling
    delay less its rising delay for a square input. Whole high and low phases only."""
    t, v = np.asarray(t), np.asarray(v)
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    lows = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    if len(highs) < least or len(lows) < least:
        raise MismatchError(f"{len(highs)} high and {len(lows)} low phases between {start:.3g} s and {stop:.3g} s")
    return (np.mean(highs) - np.mean(lows)) / 2


def strobe_fronts(corner, instances, pull_down):
    """Per (cell, trim) pair its own RDQS pair of lines, pads and ODT, as table_decks.strobe_front builds them, the
    receiver and the delay line's first two stages as its load. The DRAM's two PWL sources are shared."""
    body = [dram.pwl_text(dram.strobe_pwl([(STROBE_START, DCD_CYCLES)], corner.vddq), "Vdram_t", "dram_t_src"),
            dram.pwl_text(dram.strobe_pwl([(STROBE_START, DCD_CYCLES)], corner.vddq, invert=True), "Vdram_c",
                          "dram_c_src"),
            f"Vgate gate_src 0 {corner.vdd:.6g}"]
    nets = []
    for index, (cell, code) in enumerate(instances):
        body += [
            f"Rdram_t{index} dram_t_src far_t{index} {dram.DRIVER_OHM:g}",
            f"Rdram_c{index} dram_c_src far_c{index} {dram.DRIVER_OHM:g}",
            f"Cdram_t{index} far_t{index} 0 {dram.PAD_F:.4g}",
            f"Cdram_c{index} far_c{index} 0 {dram.PAD_F:.4g}",
            f"Xchan_t{index} near_t{index} far_t{index} chan10_1",
            f"Xchan_c{index} near_c{index} far_c{index} chan10_1",
            f"Xrt_pad{index} near_t{index} vddq_io 0 pad",
            f"Xrc_pad{index} near_c{index} vddq_io 0 pad",
            f"Xrt_odt{index} near_t{index} vtie {tie(pull_down, 6)} vdd_strobe 0 odt",
            f"Xrc_odt{index} near_c{index} vtie {tie(pull_down, 6)} vdd_strobe 0 odt",
            f"Rgate{index} gate_src gate{index} 1k",
            f"Xrx{index} near_t{index} near_c{index} 0 {tie(code, 5, 'vdd_strobe')} gate{index} clk{index} "
            f"raw{index} vdd_strobe 0 {cell}",
            *line_input(f"clk{index}", f"line{index}", "vdd_strobe"),
            table_decks.RAW_LOAD.format(node=f"raw{index}"),
        ]
        nets += [f"near_t{index}", f"near_c{index}", f"gate{index}", f"clk{index}", f"line{index}_tap0",
                 f"line{index}_tap1", f"raw{index}"]
    body.append(wires(nets))
    return body


def rx_duty_errors(corner, name, instances, pull_down, channel):
    """Duty-cycle error at each receiver's clock output with the channel-shaped strobe."""
    body = [*spice.supplies(corner, ["tie", "strobe"], ["io"]), *strobe_fronts(corner, instances, pull_down)]
    stop = STROBE_START + (DCD_CYCLES + 1) * spice.PERIOD
    vectors = [f"v(clk{index})" for index in range(len(instances))]
    text = spice.deck(corner, name, "sampled receiver duty cycle", "\n".join(body), stop, vectors, channel, DCD_KIND)
    data = measure.read_wrdata(run(corner, name, text), vectors)
    start = STROBE_START + DCD_SKIP_CYCLES * spice.PERIOD
    errors = []
    for index, vector in enumerate(vectors):
        try:
            errors.append(duty_error(data["time"], data[vector], corner.vdd / 2, start, stop))
        except MismatchError as error:
            raise MismatchError(f"{name} receiver {index}: {error}") from None
    return errors


# MODELS AND FIGURES

def own_curve(count, nominal_codes, nominal_values, codes, values):
    """A sample's curve over every code: the nominal curve's shape, moved at each measured code to pass through the
    sample's own value, with the move interpolated between them."""
    nominal_codes, codes = np.asarray(nominal_codes), np.asarray(codes)
    if len(codes) < 2 or np.any(np.diff(codes) <= 0) or np.any(np.diff(nominal_codes) <= 0):
        raise MismatchError("curve codes must rise and number at least two")
    if codes[0] != 0 or codes[-1] != count - 1 or nominal_codes[0] != 0 or nominal_codes[-1] != count - 1:
        raise MismatchError(f"curve codes must span 0 to {count - 1}")
    nominal = np.interp(np.arange(count), nominal_codes, nominal_values)
    moves = np.asarray(values, dtype=float) - nominal[codes]
    return nominal + np.interp(np.arange(count), codes, moves)


def worst(values):
    """Index and value of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MismatchError("no finite values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def path_errors(receivers, line):
    """Strobe path duty-cycle error of each receiver with each of the line's own errors added."""
    return np.add.outer(np.asarray(receivers, dtype=float), np.asarray(line, dtype=float))


def beyond_trim(curve):
    """Whether a sample's own curve fails to cross zero between the second and the second-last trim code. The logic
    rejects a search that ends on an end code and keeps the reset code."""
    low, high = curve[1], curve[-2]
    return not low <= 0.0 <= high


def leg_window(ohms, code, legs=6, target=40.0, tolerance=0.1):
    """Driver impedance of legs in parallel at a code, and whether it lies in target +- tolerance."""
    if not 0 <= code < len(ohms):
        raise MismatchError(f"leg code {code} outside the table")
    value = float(ohms[code]) / legs
    return value, bool(target * (1 - tolerance) <= value <= target * (1 + tolerance))


# DELAY LINE

LINE_CODES = (0, 64, 128, 192, 255)
# Each code is a jump across eight or more taps, after which the line passes unsettled edges for up to a chain's
# length (about five periods at ss), so each is held six periods. At two, code 192 had no falling edge in its
# window at ss.
LINE_PATH_HOLD = 6
LINE_RX_CODE = table_decks.RX_TRIM_ZERO


def line_path(corner, pull_down, channel):
    """Falling less rising delay of the nominal strobe path (receiver and line) at each of LINE_CODES."""
    codes = {"pd": pull_down, "rx": LINE_RX_CODE}
    rising, falling, _, _ = table_decks.strobe_table(corner, codes, channel, list(LINE_CODES), "line_table",
                                                     "delay", LINE_PATH_HOLD)
    return np.asarray(falling) - np.asarray(rising)


# SAMPLED DELAY LINE
# The line is sampled at ss only. Each sample is the flattened line with its own draws, driven by an ideal clock
# and stepped through its codes in one transient. A code's delays are those of the last rising and the last falling
# ck crossing before the next code change. The first code is held from the operating point while the line fills.
# At ss a step within a tap settled within 0.01 ps by the edges 330 ps after the change, and a step to the next tap
# (a code that is a multiple of 8) only after about 500 ps, with the rising edge out by up to 0.7 ps before that, so
# such a code is held three periods, and one that moves to the next group of eight taps four, as the delay bench
# holds it.
LINE_SAMPLES = 10
LINE_CORNERS = ("ss",)
TAP_CODES = 8
GROUP_CODES = 64
ALL_CODES = 256
LINE_PERIOD = spice.PERIOD
LINE_START = 100e-12  # first rising clock edge
LINE_CLOCK_EDGE = 20e-12
LINE_FIRST_HOLD = 5  # periods, the line's delay at a low code and a period more
LINE_HOLD = 2
LINE_TAP_HOLD = 3
LINE_GROUP_HOLD = 4
LINE_STEP = 3e-12
LINE_SLOPE = 3.5e-12  # delay a code, a first guess that only places the edges
LINE_LOAD = "{56f*cspread+10f*wire*cspread}"  # eight lanes of clock pins and their wire, as in blk_dly_line


def line_hold(code):
    if code % GROUP_CODES == 0:
        return LINE_GROUP_HOLD
    return LINE_TAP_HOLD if code % TAP_CODES == 0 else LINE_HOLD


def mismatch_pairs():
    """Both codes of every coarse boundary (8k - 1 and 8k) and the middle step of every coarse span (8k + 3 and
    8k + 4), as pairs in code order."""
    pairs = [(span * TAP_CODES - 1, span * TAP_CODES) for span in range(1, ALL_CODES // TAP_CODES)]
    pairs += [(span * TAP_CODES + 3, span * TAP_CODES + 4) for span in range(ALL_CODES // TAP_CODES)]
    return sorted(pairs)


def mismatch_codes(sample=None, samples=LINE_SAMPLES):
    """The codes where mismatch can move a step. The bench splits the 63 pairs in code order into one run of six or
    seven pairs a sample, so the samples together hold each pair once; with no sample given, every pair.

    A sample walks up its own part of the range in short moves, because after a jump across many taps the line
    passes unsettled edges for up to a chain's length, longer than a code is held."""
    pairs = mismatch_pairs()
    if sample is not None:
        if not 0 <= sample < samples:
            raise MismatchError(f"sample {sample} of {samples}")
        pairs = pairs[sample * len(pairs) // samples:(sample + 1) * len(pairs) // samples]
    return sorted(code for pair in pairs for code in pair)


class LinePlan:
    """Code changes of one line deck and the window in which each code is measured: its last period."""

    def __init__(self, codes, extra=0):
        if not codes or len(set(codes)) != len(codes) or not all(0 <= code < ALL_CODES for code in codes):
            raise MismatchError("a line deck needs distinct codes from 0 to 255")
        self.codes = list(codes)
        self.changes = []
        at = LINE_START + LINE_FIRST_HOLD * LINE_PERIOD - LINE_PERIOD / 4
        for code in self.codes[1:]:
            self.changes.append(at)
            at += (line_hold(code) + extra) * LINE_PERIOD
        self.stop = at
        self.windows = [(end - LINE_PERIOD, end) for end in self.changes + [self.stop]]


def line_deck(corner, name, cell, plan, netlist, step=LINE_STEP):
    """One sampled line stepping through the plan's codes, its clock ideal and its outputs loaded as in
    blk_dly_line."""
    high = LINE_PERIOD / 2 - LINE_CLOCK_EDGE
    body = [
        supply("line", "vdd_line", corner.vdd),
        f"Vclk clk 0 pulse(0 {corner.vdd:.6g} {LINE_START:.6g} {LINE_CLOCK_EDGE:.6g} {LINE_CLOCK_EDGE:.6g} "
        f"{high:.6g} {LINE_PERIOD:.6g})",
        *delay_bench.code_sources(corner, plan.codes, plan.changes),
        f"Xline clk {' '.join(f'code{bit}' for bit in reversed(range(8)))} ck ckb vdd_line 0 {cell}",
        f"Cck ck 0 {LINE_LOAD}",
        f"Cckb ckb 0 {LINE_LOAD}",
        wires(["clk", *[f"code{bit}" for bit in range(8)]]),
    ]
    step_text = f"{step * 1e12:g}p"
    return "\n".join([
        "sampled delay line against code", f".include {corner.header}", f".include {netlist}",
        ".option rshunt=1e9 klu", *body, ".save v(ck)", f".tran {step_text} {plan.stop:.6g} 0 {step_text}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
        f"wrdata {name}.dat v(ck)", f"shell {sys.executable} {ROOT / 'tb' / 'blocks' / 'cpu_seconds.py'}", ".endc",
        ".end", ""])


def line_delays(t, v, level, plan):
    """Rising and falling delay of ck at each code of the plan, from the clock edge that each crossing answers.

    The first crossing answers the first rising clock edge, which fixes the polarity. Later crossings are placed on
    the clock edge of their polarity that puts them nearest the delay expected from the codes before."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size == 0 or falls.size == 0:
        raise MismatchError("ck never crosses mid-level both ways")
    following = rises[0] < falls[0]  # ck rises on a rising clock edge
    first = min(rises[0], falls[0])
    if not LINE_START < first < plan.windows[0][1]:
        raise MismatchError("ck moves before the clock starts or stays still under the first code")
    delays = {}
    for code, (start, end) in zip(plan.codes, plan.windows):
        if not delays:
            expected = first - LINE_START
        else:
            codes = list(delays)
            slope = LINE_SLOPE if len(codes) < 2 else \
                (delays[codes[-1]][0] - delays[codes[0]][0]) / (codes[-1] - codes[0])
            expected = delays[codes[-1]][0] + (code - codes[-1]) * slope
        row = []
        for found, rising in ((rises, True), (falls, False)):
            inside = found[(found > start) & (found <= end)]
            if inside.size == 0:
                raise MismatchError(f"code {code}: no {'rising' if rising else 'falling'} ck edge in its window")
            at = inside[-1]
            # the answering clock edges of this sense lie at LINE_START + offset + whole periods
            offset = 0.0 if rising == following else LINE_PERIOD / 2
            launch = LINE_START + offset + LINE_PERIOD * np.round((at - expected - LINE_START - offset) / LINE_PERIOD)
            delay = at - launch
            if abs(delay - expected) > LINE_PERIOD / 4:
                raise MismatchError(f"code {code}: a ck edge {(delay - expected) * 1e12:.0f} ps from its expected "
                                    "delay")
            row.append(float(delay))
        delays[code] = tuple(row)
    return delays


def line_steps(delays):
    """Every step between adjacent codes that were both measured, rising and falling, in seconds, keyed by the lower
    code; and the largest |rise - fall| over the codes."""
    if not delays:
        raise MismatchError("no line delays")
    steps = {}
    for code in sorted(delays):
        if code + 1 in delays:
            steps[code] = tuple(after - before for before, after in zip(delays[code], delays[code + 1]))
    if not steps:
        raise MismatchError("no two adjacent codes measured")
    values = np.array([value for pair in steps.values() for value in pair] +
                      [value for pair in delays.values() for value in pair])
    if not np.all(np.isfinite(values)):
        raise MismatchError("a line delay is not finite")
    skew = max(abs(rise - fall) for rise, fall in delays.values())
    return steps, skew


def line_figures(samples):
    """Largest and smallest step and largest |rise - fall| over samples, each a dict of code to (rise, fall)
    delays; returns the figures and where the extremes lie."""
    if not samples:
        raise MismatchError("no line samples")
    largest, smallest, skew = (None, None), (None, None), 0.0
    for index, delays in enumerate(samples):
        steps, sample_skew = line_steps(delays)
        for code, pair in steps.items():
            for value in pair:
                if largest[0] is None or value > largest[0]:
                    largest = (value, (index, code))
                if smallest[0] is None or value < smallest[0]:
                    smallest = (value, (index, code))
        skew = max(skew, sample_skew)
    return {"line_step_max_ps": largest[0] * 1e12, "line_step_min_ps": smallest[0] * 1e12,
            "line_rise_fall_ps": skew * 1e12, "line_samples": len(samples)}, {"largest": largest[1],
                                                                              "smallest": smallest[1]}


def line_sample(corner, name, cell, codes, netlist, extra=0, step=LINE_STEP):
    """Delays of one sampled line at the given codes, each held extra periods longer than the bench holds it, and
    the deck's CPU seconds."""
    plan = LinePlan(codes, extra)
    path = run(corner, name, line_deck(corner, name, cell, plan, netlist, step))
    data = measure.read_wrdata(path, ["v(ck)"])
    try:
        delays = line_delays(data["time"], data["v(ck)"], corner.vdd / 2, plan)
    except MismatchError as error:
        raise MismatchError(f"{name}: {error}") from None
    return delays, deck_cpu(corner.folder / f"{name}.log")


CPU_LINE = re.compile(rf"^cpu_s = ({spice.NUMBER})$", re.M)


def deck_cpu(log):
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise MismatchError(f"{log.name}: {len(found)} CPU lines")
    return float(found[0])


def line_samples(pool, corner, samples, codes, extra=0, step=LINE_STEP):
    """Submit one deck a sampled line; returns a function that waits for them and gives the delays of each sample
    and the decks' CPU seconds."""
    sampled, _ = write_samples(corner, {"dly_line": samples}, None, "samples_line.spice")
    jobs = [pool.submit(line_sample, corner, f"line{index}", sample_name("dly_line", index), codes(index),
                        sampled.netlist, extra, step)
            for index in range(samples)]

    def collect():
        found = [job.result() for job in jobs]
        return [delays for delays, _ in found], sum(cpu for _, cpu in found)
    return collect


def line_record(samples, codes, cpu):
    """Figures and the per-sample record of the sampled line."""
    figures, where = line_figures(samples)
    figures["line_cpu_s"] = cpu
    record = {"seeds": [SEEDS["dly_line"] + index for index in range(len(samples))],
              "codes": [codes(index) for index in range(len(samples))],
              "largest_step": {"sample": where["largest"][0], "code": where["largest"][1]},
              "smallest_step": {"sample": where["smallest"][0], "code": where["smallest"][1]},
              "delays_ps": [{str(code): [value * 1e12 for value in delays[code]] for code in codes(index)}
                            for index, delays in enumerate(samples)]}
    return figures, record


SAMPLED_CELLS = ("slicer", "rdqs_rx", "zq_cal")


def line_wanted(corner, line_only=False):
    """Whether the bench samples the line at this corner: at ss, or at any corner when asked for the line alone."""
    return line_only or corner in LINE_CORNERS


def sampled_counts(netlist, cells):
    """Devices a sample and sub-instances flattened into it, for each sampled cell."""
    counts = {}
    for cell in cells:
        lines, instances = flattened_cell(netlist, cell)
        counts[cell] = (sum(1 for line in lines[1:-1] if line[:1] in "NnMm"), instances)
    return counts


def show_counts(counts):
    for cell, (devices, instances) in counts.items():
        inside = f"its {instances} sub-instances flattened in" if instances else "it has no sub-instances"
        print(f"sampled {cell}: {devices} devices a sample, each its own draw; {inside}")
        print(f"{cell}_devices = {devices}")
        print(f"{cell}_subinstances = {instances}")


# LOGIC

def tables_for(corner, pull_up, pull_down, slicer_curve, rx_curve, zq_offset_volts):
    """The corner's analytic tables with this bench's own measurements in place: the legs, the nominal trim curves
    and a comparator offset. The trim steps answer only through the slicers' and receivers' own curves and the
    comparator, so the analytic pulse, delay and timing tables do not enter them."""
    tables = nominal.build(corner.name)
    return dataclasses.replace(
        tables, vdd=corner.vdd, vddq=corner.vddq,
        legs=dataclasses.replace(tables.legs, pu_ohm=np.asarray(pull_up), pd_ohm=np.asarray(pull_down)),
        zq=dataclasses.replace(tables.zq, offset=zq_offset_volts),
        slicer=dataclasses.replace(tables.slicer, trim_shift=np.asarray(slicer_curve)),
        # this bench runs no deck in cal, so the receiver's raw levels there follow the sign of its ramp
        # thresholds, measured at raw too
        rx=dataclasses.replace(tables.rx, trim_shift=np.asarray(rx_curve),
                               static_levels=nominal.static_levels(rx_curve)),
        generated_by=f"tb/mismatch.py at {corner.name}: analytic tables with the bench's legs and trim curves")


def run_logic(corner, tables, slicer_shift, rx_pairs, zq_offsets):
    """The RTL's offset trim on the sampled slicers, its receiver trim on the sampled receivers and ZQ on each
    sampled comparator, in Icarus through cocotb; returns the three result records."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise MismatchError(f"cocotb runner missing: {error}") from None
    build_dir = corner.folder / "logic"
    build_dir.mkdir(parents=True, exist_ok=True)
    model_tables.save(tables, build_dir / "tables.json")
    outs = {part: build_dir / f"{part}.json" for part in ("slicers", "receivers", "zq")}
    for path in outs.values():
        path.unlink(missing_ok=True)
    case = {"tables": str(build_dir / "tables.json"), "slicer_shift": np.asarray(slicer_shift).tolist(),
            "rx_shift": np.asarray(rx_pairs).tolist(), "zq_offsets": list(zq_offsets),
            **{f"out_{part}": str(path) for part, path in outs.items()}}
    (build_dir / "case.json").write_text(json.dumps(case))
    try:
        runner = get_runner("icarus")
        logic.build(runner, logic.rtl_sources() + [logic.HERE / "tb_top.sv"], "tb_top", build_dir,
                    build_dir / "build.log")
        outcome = logic.run_module(runner, "mismatch_case", "tb_top", build_dir, build_dir / "results.xml",
                                   {"MISMATCH_CASE": str(build_dir / "case.json")}, build_dir / "run.log")
    except logic.BenchError as error:
        raise MismatchError(f"logic: {error}") from None
    failed = [name for name, passed in outcome.items() if not passed]
    if failed or len(outcome) != len(outs):
        raise MismatchError(f"logic: {', '.join(failed) or 'a case'} did not pass; see {build_dir / 'run.log'}")
    results = {}
    for part, path in outs.items():
        try:
            results[part] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise MismatchError(f"logic: no readable {part} result ({error})") from None
    return results


# MAIN

# Decks are kept small. Receivers on a ramp switch at their own times, and every switching instance shortens the
# time step of the whole deck, so a deck of 46 receivers took twice the CPU a receiver of one of 9. A slicer deck's
# first operating point needs gmin stepping, which took 0.42 s a slicer on 26 slicers at tt and 0.27 s on 8, so a
# slicer deck holds about 8.
SLICER_TABLE_DECKS = 16
RX_TABLE_DECKS = 8
RESIDUAL_DECKS = 6
DCD_DECKS = 6
SLICERS_PER_LANE = 4
LANES = 16


def in_decks(pool, measurement, corner, prefix, keyed, decks, *args):
    """Split (key, instance) pairs over decks, submit one measurement a deck, and return a function that waits for
    them and gives the value of each key."""
    parts = [keyed[part::decks] for part in range(decks) if keyed[part::decks]]
    jobs = [(part, pool.submit(in_halves, measurement, corner, f"{prefix}{index}", [instance for _, instance in part],
                               *args))
            for index, part in enumerate(parts)]

    def collect():
        values = {}
        for part, job in jobs:
            found = job.result()
            if len(found) != len(part):
                raise MismatchError(f"{prefix}: {len(found)} values for {len(part)} instances")
            values.update((key, value) for (key, _), value in zip(part, found))
        return values
    return collect


def cpu_seconds():
    return spice.cpu_seconds()


def measure_all(pool, corner, sampled, channel, fronts):
    """Every deck and the logic, in the order that their results allow; returns what the figures need. The strobe
    decks take fronts, the nominal and the sampled corner on the merged ODT."""
    slicers = [sample_name("slicer", index) for index in range(SLICER_SAMPLES)]
    receivers = [sample_name("rdqs_rx", index) for index in range(RX_SAMPLES)]
    comparators = [sample_name("zq_cal", index) for index in range(ZQ_SAMPLES)]

    # OWN MODELS, LEGS AND COMPARATOR OFFSETS
    # each code's window is centred on the analytic tables' curve, so a steep sample still lands inside it
    centre = nominal.build(corner.name).slicer.trim_shift
    slicer_table = [(("slicer", code), ("slicer", code, float(centre[code])))
                    for code in table_decks.SLICER_TABLE_CODES]
    slicer_table += [((cell, code), (cell, code, float(centre[code]))) for cell in slicers
                     for code in SLICER_TABLE_CODES]
    slicer_values = in_decks(pool, slicer_trips, sampled, "slicer_table", slicer_table, SLICER_TABLE_DECKS,
                             SLICER_TABLE_WINDOW, SLICER_TABLE_STEPS, False, True)
    rx_table = [(("rdqs_rx", code), ("rdqs_rx", code)) for code in table_decks.RX_TABLE_CODES]
    rx_table += [((cell, code), (cell, code)) for cell in receivers for code in RX_TABLE_CODES]
    rx_values = in_decks(pool, rx_table_deck, sampled, "rx_table", rx_table, RX_TABLE_DECKS)
    zq_jobs = [pool.submit(zq_offset, sampled, cell, f"zq_offset{index}") for index, cell in enumerate(comparators)]
    leg_jobs = [pool.submit(table_decks.leg_side, corner, side) for side in ("up", "down")]
    pull_up, pull_down = (job.result() for job in leg_jobs)
    pd_code = table_decks.nearest_code(pull_down)
    line_job = pool.submit(line_path, fronts[0], pd_code, channel)

    trips = slicer_values()
    nominal_slicer = [trips[("slicer", code)] for code in table_decks.SLICER_TABLE_CODES]
    slicer_curves = np.array([own_curve(64, table_decks.SLICER_TABLE_CODES, nominal_slicer, SLICER_TABLE_CODES,
                                        [trips[(cell, code)] for code in SLICER_TABLE_CODES]) for cell in slicers])
    thresholds = rx_values()
    nominal_rx = [thresholds[("rdqs_rx", code)] for code in table_decks.RX_TABLE_CODES]
    rx_curves = np.array([own_curve(32, table_decks.RX_TABLE_CODES, nominal_rx, RX_TABLE_CODES,
                                    [thresholds[(cell, code)] for code in RX_TABLE_CODES]) for cell in receivers])
    zq_offsets = [job.result() for job in zq_jobs]
    stages = {"models": cpu_seconds()}

    # TRIMS BY THE RTL
    tables = tables_for(corner, pull_up, pull_down,
                        np.interp(np.arange(64), table_decks.SLICER_TABLE_CODES, nominal_slicer),
                        np.interp(np.arange(32), table_decks.RX_TABLE_CODES, nominal_rx), zq_offsets[0])
    spare = LANES * SLICERS_PER_LANE - SLICER_SAMPLES
    shifts = np.concatenate([slicer_curves, np.tile(tables.slicer.trim_shift, (spare, 1))])
    found = pool.submit(run_logic, corner, tables, shifts.reshape(LANES, SLICERS_PER_LANE, 64),
                        rx_curves.reshape(RX_SAMPLES // 2, 2, 32), zq_offsets).result()
    stages["logic"] = cpu_seconds() - stages["models"]
    slicer_codes = [found["slicers"]["slc_trim"][index // SLICERS_PER_LANE][index % SLICERS_PER_LANE]
                    for index in range(SLICER_SAMPLES)]
    rx_codes = list(found["slicers"]["rx_trim"]) + [code for run in found["receivers"]["runs"]
                                                    for code in run["rx_trim"]]
    if len(rx_codes) != RX_SAMPLES or len(found["zq"]["runs"]) != ZQ_SAMPLES:
        raise MismatchError("the logic returned too few receiver trims or ZQ runs")

    # RESIDUALS AND DUTY CYCLE ON TRANSISTORS
    residual_table = [(cell, (cell, code, float(curve[code])))
                      for cell, code, curve in zip(slicers, slicer_codes, slicer_curves)]
    residual_values = in_decks(pool, slicer_trips, sampled, "residual", residual_table, RESIDUAL_DECKS,
                               RESIDUAL_WINDOW, RESIDUAL_STEPS)
    duty_table = [("rdqs_rx", ("rdqs_rx", LINE_RX_CODE))]
    duty_table += [(cell, (cell, code)) for cell, code in zip(receivers, rx_codes)]
    duty_values = in_decks(pool, rx_duty_errors, fronts[1], "rx_duty", duty_table, DCD_DECKS, pd_code, channel)
    residuals = residual_values()
    duties = duty_values()
    path = line_job.result()
    stages["measure"] = cpu_seconds() - stages["models"] - stages["logic"]
    return {"slicers": slicers, "receivers": receivers, "comparators": comparators, "trips": trips, "centres": centre,
            "nominal_slicer": nominal_slicer, "slicer_curves": slicer_curves, "thresholds": thresholds,
            "nominal_rx": nominal_rx, "rx_curves": rx_curves, "zq_offsets": zq_offsets, "pull_up": pull_up,
            "pull_down": pull_down, "pd_code": pd_code, "found": found, "slicer_codes": slicer_codes,
            "rx_codes": rx_codes, "residuals": residuals, "duties": duties, "path": path, "stages": stages}


def summary(corner, measured):
    """The printed figures and the per-sample record."""
    m = measured
    slicers, receivers, trips, thresholds = m["slicers"], m["receivers"], m["trips"], m["thresholds"]
    residual = np.array([m["residuals"][cell] for cell in slicers])
    receiver_errors = np.array([m["duties"][cell] for cell in receivers])
    line = m["path"] - m["duties"]["rdqs_rx"]
    totals = path_errors(receiver_errors, line)
    worst_slicer, worst_residual = worst(residual)
    worst_path, worst_total = worst(totals.ravel())
    zq_runs = m["found"]["zq"]["runs"]
    drivers = [(leg_window(m["pull_up"], run["drv_pu"]), leg_window(m["pull_down"], run["drv_pd"]))
               for run in zq_runs]
    in_window = [run["accepted"] and up[1] and down[1] for run, (up, down) in zip(zq_runs, drivers)]

    record = {
        "corner": corner.name, "sigma_v": SIGMA, "seeds": SEEDS, "cpu_s": m["stages"],
        "slicers": [{"name": cell, "lane": index // SLICERS_PER_LANE,
                     "slicer": table_decks.SLICERS[index % SLICERS_PER_LANE], "seed": SEEDS["slicer"] + index,
                     "table_mv": {code: trips[(cell, code)] * 1e3 for code in SLICER_TABLE_CODES},
                     "trim": m["slicer_codes"][index],
                     "model_mv": float(m["slicer_curves"][index][m["slicer_codes"][index]]) * 1e3,
                     "residual_mv": float(residual[index]) * 1e3}
                    for index, cell in enumerate(slicers)],
        "slicer_nominal_mv": {code: value * 1e3
                              for code, value in zip(table_decks.SLICER_TABLE_CODES, m["nominal_slicer"])},
        "slicer_run_status": m["found"]["slicers"]["status"],
        "receiver_run_status": [run["status"] for run in m["found"]["receivers"]["runs"]],
        "receivers": [{"name": cell, "seed": SEEDS["rdqs_rx"] + index,
                       "table_mv": {code: thresholds[(cell, code)] * 1e3 for code in RX_TABLE_CODES},
                       "trim": m["rx_codes"][index],
                       "model_mv": float(m["rx_curves"][index][m["rx_codes"][index]]) * 1e3,
                       "dcd_ps": float(receiver_errors[index]) * 1e12,
                       "path_dcd_ps": (totals[index] * 1e12).tolist()}
                      for index, cell in enumerate(receivers)],
        "receiver_nominal_mv": {code: value * 1e3 for code, value in zip(table_decks.RX_TABLE_CODES, m["nominal_rx"])},
        "line": {"codes": list(LINE_CODES), "rx_code": LINE_RX_CODE, "path_dcd_ps": (m["path"] * 1e12).tolist(),
                 "receiver_dcd_ps": m["duties"]["rdqs_rx"] * 1e12, "line_dcd_ps": (line * 1e12).tolist()},
        "zq": [{"name": cell, "seed": SEEDS["zq_cal"] + index, "offset_mv": m["zq_offsets"][index] * 1e3,
                "accepted": run["accepted"], "drv_pu": run["drv_pu"], "drv_pd": run["drv_pd"], "pu_ohm": up[0],
                "pd_ohm": down[0], "in_window": in_window[index]}
               for index, (cell, run, (up, down)) in enumerate(zip(m["comparators"], zq_runs, drivers))],
    }
    figures = {
        "offset_mv": abs(worst_residual) * 1e3,
        "samples": len(residual),
        "worst_slicer": worst_slicer,
        "model_error_mv": abs(worst([entry["residual_mv"] - entry["model_mv"]
                                     for entry in record["slicers"]])[1]),
        "raw_offset_mv": abs(worst([trips[(cell, 32)] for cell in slicers])[1]) * 1e3,
        "slicers_beyond_trim": sum(beyond_trim(curve) for curve in m["slicer_curves"]),
        "table_bounds": sum(1 for (cell, code), value in trips.items()
                            if abs(abs(value - m["centres"][code]) - 3 * SLICER_TABLE_WINDOW) < 1e-9),
        "dcd_ps": abs(worst_total) * 1e12,
        "worst_receiver": worst_path // len(LINE_CODES),
        "rx_dcd_ps": abs(worst(receiver_errors)[1]) * 1e12,
        "line_dcd_ps": abs(worst(line)[1]) * 1e12,
        "rx_samples": len(receiver_errors),
        "rx_beyond_trim": sum(beyond_trim(curve) for curve in m["rx_curves"]),
        "zq_samples": len(zq_runs),
        "zq_accepted": sum(1 for run in zq_runs if run["accepted"]),
        "zq_in_window": sum(in_window),
        "zq_offset_mv": abs(worst(m["zq_offsets"])[1]) * 1e3,
    }
    return figures, record


def main(argv=None):
    parser = argparse.ArgumentParser(description="The mismatch bench at the corner that signoff sets.")
    parser.add_argument("--workers", type=int, default=2, help="decks that run at once")
    parser.add_argument("--line-workers", type=int, default=5, help="sampled line decks that run at once beside them")
    parser.add_argument("--line-only", action="store_true", help="only the sampled line, at any corner")
    parser.add_argument("--line-samples", type=int, default=LINE_SAMPLES)
    parser.add_argument("--line-codes", choices=("mismatch", "all"), default="mismatch",
                        help="the codes where mismatch moves a step, or every code")
    # checks of a new line: every code held longer, or a finer cap, must leave the figures within about 0.1 ps
    parser.add_argument("--line-extra", type=int, default=0, help="periods added to every code's hold")
    parser.add_argument("--line-step-ps", type=float, default=LINE_STEP * 1e12, help="the line decks' step cap")
    options = parser.parse_args(argv)
    if options.workers < 1 or options.line_workers < 1 or options.line_samples < 1:
        raise MismatchError("--workers, --line-workers and --line-samples must be at least 1")
    if options.line_extra < 0 or options.line_step_ps <= 0:
        raise MismatchError("--line-extra must not be negative and --line-step-ps must be positive")
    corner = Corner()
    if options.line_codes == "mismatch":
        def codes(index):
            return mismatch_codes(index, options.line_samples)
    else:
        def codes(index):
            return list(range(ALL_CODES))
    netlist = corner.netlist.read_text()
    with_line = line_wanted(corner.name, options.line_only)
    counts = sampled_counts(netlist, [] if options.line_only else SAMPLED_CELLS)
    if with_line:
        counts.update(sampled_counts(netlist, ["dly_line"]))
    show_counts(counts)
    figures, record = {}, {"corner": corner.name, "sigma_v": SIGMA}
    line_pool = ThreadPoolExecutor(options.line_workers)
    try:
        line = line_samples(line_pool, corner, options.line_samples, codes, options.line_extra,
                            options.line_step_ps * 1e-12) if with_line else None
        if not options.line_only:
            figures, record = whole_bench(corner, netlist, options.workers)
        if line:
            samples, line_cpu = line()
            found, record["sampled_line"] = line_record(samples, codes, line_cpu)
            figures.update(found)
    finally:
        line_pool.shutdown(wait=True, cancel_futures=True)
    record["sampled_devices"] = {cell: {"devices": devices, "subinstances": instances}
                                 for cell, (devices, instances) in counts.items()}
    name = "mismatch_line.json" if options.line_only else "mismatch.json"
    (corner.folder / name).write_text(json.dumps(record, indent=1))
    spice.show({**figures, "cpu_s": cpu_seconds()})


def whole_bench(corner, netlist, workers):
    """Slicers, receivers and comparators: their figures and record."""
    subprocess.run([sys.executable, str(ROOT / "tb" / "channel.py"), "--out-dir", str(corner.folder)], check=True,
                   stdout=subprocess.DEVNULL)
    channel = corner.folder / "channel_10db.sp"
    if not channel.is_file():
        raise MismatchError("the channel generator wrote no netlist")
    missing = [cell for cell in ("odt", "pad", "dly_line", "dly_line_stage", "txleg")
               if not re.search(rf"^\.subckt {cell}\s", netlist, re.M)]
    if missing:
        raise MismatchError(f"the netlist has no {', '.join(missing)}: list them among the bench's cells")
    sampled, _ = write_samples(corner, {"slicer": SLICER_SAMPLES, "rdqs_rx": RX_SAMPLES, "zq_cal": ZQ_SAMPLES})

    # The ODT has no sampled device, so the strobe decks solve its six legs as one copy of the leg with every
    # element multiplied (merged_units in tb/spice.py). Its 128 devices a receiver were half of a duty-cycle deck.
    merged = merged_odt(corner)
    fronts = (merged, write_samples(corner, {"rdqs_rx": RX_SAMPLES}, merged.netlist, "samples_odt.spice")[0])

    pool = ThreadPoolExecutor(workers)
    try:
        measured = measure_all(pool, corner, sampled, channel, fronts)
    finally:
        # queued decks are dropped when one fails, and running ones end by themselves
        pool.shutdown(wait=True, cancel_futures=True)
    return summary(corner, measured)


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, DeckError, MeasureError, TableError, OSError, subprocess.SubprocessError,
            ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
