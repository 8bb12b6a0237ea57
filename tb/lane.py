#!/usr/bin/env python3
"""The model and lane benches: the model's tables and the RTL's training at the corner, then the lanes on transistors."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import phy, superposition  # noqa: E402
from model.margin import MarginError  # noqa: E402
from model.superposition import ModelError  # noqa: E402
from model.tables import TableError  # noqa: E402
from tb import dram  # noqa: E402
from tb import measure  # noqa: E402
from tb import model_bench  # noqa: E402
from tb.measure import MeasureError  # noqa: E402

UI = dram.UI
PERIOD = 2 * UI
LEG_TARGET_OHM = 240.0
SLICER_TRIM_ZERO = 32
RX_TRIM_ZERO = 16
VREF_CODES = 64
PREAMBLE_CYCLES = 4
GATED_PREAMBLE_CYCLES = 4
POSTAMBLE_CYCLES = 2
BURST_BITS = 64
BURSTS = 2
READ_DECKS = 2
BURST_GAP_UI = 28
LEAD_IN_UI = 26
TAIL = 2.5e-9
WRITE_MARKER = [0] * 8 + [1] * 4 + [0] * 4
WRITE_BITS = 128
WRITE_DECKS = 2
LANES_PER_BYTE = 8
TAP_SETTINGS = range(8)
TAP_ZERO = 2
VREF_GUARD_CODES = 2

# TIME STEP
# Each kind of deck has its own maximum internal step (design notes, lane bench). The read, write and pulse decks
# take the largest that kept their bits and eye within 1 mV of a 1 ps run. The lane's strobe table keeps its
# delays within 1.5 ps, and the model's 40-code delay table runs at 3 ps for its cost. The decks write ngspice's
# own timepoints, because with "interp" and an output step finer than the internal one ngspice 45 wrote a
# truncated record.
MAX_STEP = {"pulse": 3e-12, "strobe": 2e-12, "delay": 3e-12, "serialiser": 3e-12, "read": 3e-12, "write": 3e-12,
            "slow": 5e-12}

# Clock-pin load of one lane, for the seven lanes that are not simulated. These were set before the pins were
# measured (about 0.4 fF a slicer and 1 fF a retimer), so they err high and slow the strobe edges.
SLICER_CK_F = 2.0e-15
RETIMER_CK_F = 3.0e-15


class LaneError(RuntimeError):
    pass


# CORNER

class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddq = float(os.environ["SIGNOFF_VDDQ"])
        except KeyError as missing:
            raise LaneError(f"{missing.args[0]} is not set: run the lane through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LaneError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)


def bits_of(code, width):
    if not 0 <= code < (1 << width):
        raise LaneError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def tie(code, width, high="vtie"):
    """Nodes for a static code, MSB first: a logic 1 is the tie-high net."""
    return " ".join(high if bit else "0" for bit in bits_of(code, width))


def wires(nets):
    return "\n".join(f"Cw_{net} {net} 0 {{0.15f*wire*cspread}}" for net in nets)


# DECKS

def deck(corner, name, title, body, stop, vectors, channel=None, kind=None, uic=False):
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    if channel:
        includes.append(f".include {channel}")
    step = f"{MAX_STEP[kind or name] * 1e12:g}"
    return "\n".join([
        title,
        *includes,
        ".option rshunt=1e9 klu",
        body,
        f".tran {step}p {stop:.4g} 0 {step}p" + (" uic" if uic else ""),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {name}.dat {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def run(corner, name, text):
    """Run one deck in the corner's folder; any ngspice error or a missing output fails the bench.

    ngspice's messages go to stderr and the deck's own echo lines to stdout, so the two are kept in separate files
    to stop a message landing in the middle of an echoed line.
    """
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    messages = corner.folder / f"{name}.err"
    path.write_text(text)
    with open(log, "w") as out, open(messages, "w") as err:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=out, stderr=err)
    content = log.read_text(errors="replace") + "\n" + messages.read_text(errors="replace")
    bad = [line for line in content.splitlines()
           if any(key in line.lower() for key in ("error", "aborted", "timestep too small", "singular"))
           and "warning" not in line.lower()]
    if result.returncode != 0 or bad:
        raise LaneError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(bad[:3])}")
    # a deck that asks for KLU and runs without it would take the slower solver unnoticed
    if re.search(r"^\.option .*\bklu\b", text, re.M) and "Using KLU" not in content:
        raise LaneError(f"{name}: ngspice did not take the KLU solver")
    record = corner.folder / f"{name}.dat"
    transient = re.search(r"^\.tran \S+ (\S+)", text, re.M)
    if transient:
        ends_at(record, float(transient[1]))
    return record


def ends_at(record, stop):
    """Refuse a waveform record that stops short of the transient's end."""
    try:
        last = record.read_text().rstrip().splitlines()[-1].split()[0]
        reached = float(last)
    except (OSError, IndexError, ValueError):
        raise LaneError(f"{record.name}: no readable record") from None
    if reached < stop * (1 - 1e-6):
        raise LaneError(f"{record.name}: the record ends at {reached:.4g} s of {stop:.4g} s")


def supply(name, node, volts):
    return f"V{name} {node} 0 {volts:.6g}"


# LEG SWEEP

LEG_LINE = re.compile(r"LEG (\d+) ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def leg_side(corner, side):
    """Impedance of one txleg side ('up' or 'down') at each code, pad held at vddq/2, one operating point a code."""
    steps = []
    for code in range(64):
        for bit in range(6):
            steps.append(f"alter vcode{bit} dc = {corner.vdd * ((code >> bit) & 1):.6g}")
        steps += ["op", "let current = i(vpad)", f"echo LEG {code} $&current"]
    codes = " ".join(f"code{bit}" for bit in reversed(range(6)))
    leg = (f"Xleg vtie 0 {codes} {tie(0, 6)} vtie pad vdd vddq 0 txleg" if side == "up" else
           f"Xleg 0 vtie {tie(0, 6)} {codes} vtie pad vdd vddq 0 txleg")
    name = f"legs_{side}"
    text = "\n".join([
        f"legs sweep {side}", f".include {corner.header}", f".include {corner.netlist}", ".option rshunt=1e9",
        supply("dd", "vdd", corner.vdd), supply("ddq", "vddq", corner.vddq), supply("tie", "vtie", corner.vdd),
        *[f"Vcode{bit} code{bit} 0 0" for bit in range(6)],
        f"Vpad pad 0 {corner.vddq / 2:.6g}", leg,
        ".control", "set num_threads=1", "option numdgt=9", *steps, ".endc", ".end", ""])
    run(corner, name, text)
    rows = {}
    for line in (corner.folder / f"{name}.log").read_text().splitlines():
        if line.startswith("LEG"):
            match = LEG_LINE.fullmatch(line.strip())
            if not match:
                raise LaneError(f"{name}: unreadable line {line!r}")
            rows[int(match[1])] = float(match[2])
    if sorted(rows) != list(range(64)):
        raise LaneError(f"{name}: {len(rows)} of 64 codes solved")
    return np.array([(corner.vddq / 2) / abs(rows[code]) for code in range(64)])


def leg_sweep(corner):
    with ThreadPoolExecutor(2) as pool:
        up, down = pool.map(lambda side: leg_side(corner, side), ("up", "down"))
    return up, down


def nearest_code(ohms, target=LEG_TARGET_OHM):
    return int(np.argmin(np.abs(ohms - target)))


# READ FRONT END

def dq_front(corner, codes, pad, prefix, victim):
    """Victim: pad, ODT and the idle write driver. Aggressor lanes: the bench's 40 ohm and 150 fF, because only the
    victim's receiver is simulated."""
    if not victim:
        return [f"R{prefix}_term {pad} 0 {dram.ODT_OHM:g}", f"C{prefix}_term {pad} 0 {dram.PAD_F:.4g}"]
    return [
        f"X{prefix}pad {pad} vddq_io 0 pad",
        f"X{prefix}odt {pad} vtie {tie(codes['pd'], 6)} vdd_odt 0 odt",
        f"X{prefix}tx 0 {tie(codes['pu'], 6)} {tie(codes['pd'], 6)} {tie(63, 6)} 0 {pad} vdd_tx vddq_tx 0 txdrv",
    ]


SLICERS = ("e_hi", "e_lo", "o_hi", "o_lo")


def slicers(inp, ck, ckb, cal="0", trims=None):
    """The four slicers in the order e_hi, e_lo, o_hi, o_lo, each at its own trim code (the reset code if none)."""
    trims = trims or {name: SLICER_TRIM_ZERO for name in SLICERS}
    pins = {"e_hi": ("Xeh", "ref_hi", ck), "e_lo": ("Xel", "ref_lo", ck), "o_hi": ("Xoh", "ref_hi", ckb),
            "o_lo": ("Xol", "ref_lo", ckb)}
    return [f"{pins[name][0]} {inp} {pins[name][1]} {pins[name][2]} {tie(trims[name], 6, 'vdd_lane')} {cal} "
            f"{name} {name}b vdd_lane 0 slicer" for name in SLICERS]


def supplies(corner, names_core, names_io):
    return [supply(name, f"vdd_{name}" if name != "tie" else "vtie", corner.vdd) for name in names_core] + [
        supply(f"q{name}", f"vddq_{name}", corner.vddq) for name in names_io]


# PULSE RESPONSE

PULSE_WINDOW = 4e-9


def pulse_response(corner, codes, channel, subckt="chan10_3", name="pulse"):
    """Victim pad response to a one-UI pulse on the victim and on each aggressor, and the settled high level."""
    starts = [0.5e-9 + n * PULSE_WINDOW for n in range(3)]
    step_start = 0.5e-9 + 3 * PULSE_WINDOW
    stop = step_start + PULSE_WINDOW
    sources = []
    for index, line in enumerate(("a1", "v", "a2")):
        bits_by_line = {"v": [(starts[0], [1]), (step_start, [1] * 40)], "a1": [(starts[1], [1])],
                        "a2": [(starts[2], [1])]}[line]
        points = [(0.0, 0.0)]
        for start, bits in bits_by_line:
            points += dram.bit_pwl(bits, start, corner.vddq)[1:]
        sources.append(dram.driver_text(f"dram_{line}", points, f"far_{line}"))
        sources.append(f"Cdram_{line} far_{line} 0 {dram.PAD_F:.4g}")
    body = "\n".join([
        *supplies(corner, ["tie", "odt", "tx", "lane"], ["io", "tx"]),
        *sources,
        f"Xchan near_a1 near_v near_a2 far_a1 far_v far_a2 {subckt}",
        *dq_front(corner, codes, "near_v", "v", True),
        *dq_front(corner, codes, "near_a1", "a1", False),
        *dq_front(corner, codes, "near_a2", "a2", False),
        *slicers("near_v", "0", "0"),
        "Vrefh ref_hi 0 0.125",
        "Vrefl ref_lo 0 0.125",
        wires(["near_v", "near_a1", "near_a2"]),
    ])
    data = measure.read_wrdata(
        run(corner, name, deck(corner, name, "pulse response", body, stop, ["v(near_v)"], channel, "pulse")),
        ["v(near_v)"])
    t, v = data["time"], data["v(near_v)"]
    grid = np.arange(0, PULSE_WINDOW, 0.5e-12)
    base = measure.sample(t, v, [0.45e-9])[0]
    responses = [measure.sample(t, v, start + grid) - base for start in starts]
    high = measure.sample(t, v, [stop - 0.2e-9])[0] - base
    return grid, responses, high, base


# STROBE PATH

STROBE_LEAD_CYCLES = 4
STROBE_HOLD_CYCLES = 3
STROBE_WINDOW_LAG = 0.2
STROBE_WINDOW_EARLY = 0.1
STROBE_START = 1e-9

# The model's table: every eighth code, the last code, and the code below seven coarse boundaries, where the
# interpolator hands over to the next tap.
DELAY_TABLE_CODES = sorted(set(range(0, 256, 8)) | {255} | {8 * step - 1 for step in range(4, 32, 4)})


def strobe_front(corner, codes):
    """DRAM RDQS pair through two single lines into our pads, ODT and receiver (at the reset trim if codes has none)."""
    return [
        "Xrt_pad near_t vddq_io 0 pad",
        "Xrc_pad near_c vddq_io 0 pad",
        f"Xrt_odt near_t vtie {tie(codes['pd'], 6)} vdd_strobe 0 odt",
        f"Xrc_odt near_c vtie {tie(codes['pd'], 6)} vdd_strobe 0 odt",
        "Xchan_t near_t far_t chan10_1",
        "Xchan_c near_c far_c chan10_1",
        f"Cdram_t far_t 0 {dram.PAD_F:.4g}",
        f"Cdram_c far_c 0 {dram.PAD_F:.4g}",
        f"Xrx near_t near_c 0 {tie(codes.get('rx', RX_TRIM_ZERO), 5, 'vdd_strobe')} gate rx_clk vdd_strobe 0 rdqs_rx",
    ]


def lane_clock_load():
    return 2 * SLICER_CK_F + RETIMER_CK_F


def other_lanes_load():
    farads = (LANES_PER_BYTE - 1) * lane_clock_load()
    return [f"Clanes_ck ck 0 {{{farads:.4g}*cspread}}", f"Clanes_ckb ckb 0 {{{farads:.4g}*cspread}}"]


def code_change(index, hold):
    """Time at which the strobe table deck sets its index-th code (the first is set from the start)."""
    return STROBE_START + (STROBE_LEAD_CYCLES + index * hold + 0.25) * PERIOD


def strobe_table(corner, codes, channel, table_codes, name, kind="strobe", hold=STROBE_HOLD_CYCLES):
    """Delay from the DRAM's strobe edges to ck at the slicers for the given delay codes, and to the receiver's
    output (the flight), in one deck that steps the code every hold strobe periods."""
    cycles = STROBE_LEAD_CYCLES + hold * len(table_codes) + 1
    stop = STROBE_START + cycles * PERIOD
    code_sources = []
    for bit in range(8):
        points = [(0.0, corner.vdd * ((table_codes[0] >> bit) & 1))]
        for index, code in enumerate(table_codes[1:], start=1):
            level = corner.vdd * ((code >> bit) & 1)
            t = code_change(index, hold)
            points += [(t, points[-1][1]), (t + 20e-12, level)]
        code_sources.append(dram.pwl_text(points, f"Vcode{bit}", f"code{bit}_src"))
        code_sources.append(f"Rcode{bit} code{bit}_src code{bit} 1k")
    body = "\n".join([
        *supplies(corner, ["tie", "strobe"], ["io"]),
        dram.driver_text("dram_t", dram.strobe_pwl([(STROBE_START, cycles)], corner.vddq), "far_t"),
        dram.driver_text("dram_c", dram.strobe_pwl([(STROBE_START, cycles)], corner.vddq, invert=True), "far_c"),
        *strobe_front(corner, codes),
        f"Vgate gate 0 {corner.vdd:.6g}",
        *code_sources,
        "Xdly rx_clk code7 code6 code5 code4 code3 code2 code1 code0 ck ckb vdd_strobe 0 dly_line",
        f"Clane_ck ck 0 {{{lane_clock_load():.4g}*cspread}}",
        f"Clane_ckb ckb 0 {{{lane_clock_load():.4g}*cspread}}",
        *other_lanes_load(),
        wires(["near_t", "near_c", "rx_clk", "ck", "ckb"]),
    ])
    vectors = ["v(ck)", "v(ckb)", "v(rx_clk)"]
    data = measure.read_wrdata(
        run(corner, name, deck(corner, name, "strobe delay table", body, stop, vectors, channel, kind)), vectors)
    t, level = data["time"], corner.vdd / 2
    rising, falling = strobe_delays(measure.crossings(t, data["v(ck)"], level, "rise"),
                                    measure.crossings(t, data["v(ck)"], level, "fall"), len(table_codes), hold)
    flight = strobe_flight(measure.crossings(t, data["v(rx_clk)"], level, "rise"))
    return rising, falling, flight


def strobe_delays(rises, falls, count, hold):
    """Rising and falling delay of each code from the ck edges of the table deck.

    Each code's edge is the last in the strobe period that ends STROBE_WINDOW_LAG periods after the next code
    change. The line takes longer than that from its tap selection to ck, so the edge was selected under the code.
    A change stretches one period by the step in delay, and at ss the delay still settles over the next edges, so
    the window may hold two edges a little less than a period apart. The delay is known there only modulo a
    period, so it is unwrapped over the codes and placed by the first edge after the start.
    """
    rises, falls = np.asarray(rises), np.asarray(falls)
    phases = {"rise": [], "fall": []}
    for index in range(count):
        # The window reaches a tenth of a period further back than one period, because at ff an edge can sit
        # within a picosecond of either end of an exact period and fall outside both. The last edge is kept,
        # so a window that held one edge before holds the same last edge now.
        end = code_change(index + 1, hold) + STROBE_WINDOW_LAG * PERIOD
        for kind, edges, launch in (("rise", rises, 0.0), ("fall", falls, UI)):
            inside = edges[(edges >= end - (1 + STROBE_WINDOW_EARLY) * PERIOD) & (edges < end)]
            if inside.size not in (1, 2) or np.any(np.diff(inside) < 0.8 * PERIOD):
                raise LaneError(f"code {index} of the delay table: {inside.size} ck {kind} edges in its window")
            phases[kind].append((inside[-1] - STROBE_START - launch) % PERIOD)
    rising = np.unwrap(np.array(phases["rise"]) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    falling = np.unwrap(np.array(phases["fall"]) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    started = rises[rises > STROBE_START]
    if started.size == 0:
        raise LaneError("no strobe edge reached the slicers")
    rising += np.rint((started[0] - STROBE_START - rising[0]) / PERIOD) * PERIOD
    falling += np.rint((rising - falling)[0] / PERIOD) * PERIOD
    return rising, falling


def strobe_flight(rises):
    """Delay from a DRAM rising strobe edge to the receiver's output, from the settled edges of the table deck."""
    rises = np.asarray(rises)
    rises = rises[rises > STROBE_START]
    if rises.size < STROBE_LEAD_CYCLES:
        raise LaneError("the strobe receiver's output does not toggle")
    phase = float(np.median((rises[2:] - STROBE_START) % PERIOD))
    return phase + np.rint((rises[0] - STROBE_START - phase) / PERIOD) * PERIOD


# FOUR PHASES AND THE GATE SERIALISER

def phase_clocks(corner, first_edge):
    """The bench's four 1.6 GHz phases, each behind 200 ohm with 20 ps edges."""
    lines = []
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = first_edge + index * UI
        lines += [
            f"V{name} {name}_src 0 pulse(0 {corner.vdd:.6g} {delay:.6g} 20p 20p {2 * UI - 20e-12:.6g} {4 * UI:.6g})",
            f"R{name} {name}_src {name} 200"]
    return lines


def word_sources(corner, prefix, slots, first_edge):
    """Four PWL bits of a serialiser, cycle c carrying slots 4c..4c+3, changing 30 ps after ck0 rises.

    A bit that keeps its level adds no corner, because every corner is a breakpoint that shortens the steps.
    """
    lines = []
    cycles = (len(slots) + 3) // 4
    for bit in range(4):
        points = [(0.0, 0.0)]
        for cycle in range(cycles):
            index = 4 * cycle + bit
            level = corner.vdd * (slots[index] if index < len(slots) else 0)
            t = first_edge + cycle * 4 * UI + 30e-12
            if level != points[-1][1]:
                points += [(t, points[-1][1]), (t + 20e-12, level)]
        if len(points) == 1:
            points.append((first_edge, 0.0))
        lines += [dram.pwl_text(points, f"V{prefix}{bit}", f"{prefix}{bit}_src"),
                  f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 200"]
    return lines


SERIALISER_FIRST_EDGE = 0.2e-9


def serialiser_latency(corner):
    """Time from the ck0 edge that launches a word to the start of its first bit at ser4's output."""
    slots = [0] * 8 + [1, 0, 0, 0] + [0] * 8
    body = "\n".join([
        *supplies(corner, ["ser"], []),
        *phase_clocks(corner, SERIALISER_FIRST_EDGE),
        *word_sources(corner, "g", slots, SERIALISER_FIRST_EDGE),
        "Xser g0 g1 g2 g3 ck0 ck90 ck180 ck270 out vdd_ser 0 ser4",
        "Cload out 0 {4f*cspread}",
        wires(["g0", "g1", "g2", "g3", "ck0", "ck90", "ck180", "ck270", "out"]),
    ])
    stop = SERIALISER_FIRST_EDGE + 5 * 4 * UI
    data = measure.read_wrdata(run(corner, "serialiser", deck(corner, "serialiser", "gate serialiser latency",
                                                                 body, stop, ["v(out)"])), ["v(out)"])
    rises = measure.crossings(data["time"], data["v(out)"], corner.vdd / 2, "rise")
    launch = SERIALISER_FIRST_EDGE + 2 * 4 * UI
    rises = rises[rises > launch]
    if rises.size != 1:
        raise LaneError(f"serialiser: {rises.size} rising edges for one set bit")
    return float(rises[0] - launch)


# READ LANE

def read_timeline():
    """Start of each burst's preamble, on the UI grid, and the end of the deck."""
    starts = []
    slot = LEAD_IN_UI
    burst = 2 * (PREAMBLE_CYCLES + POSTAMBLE_CYCLES) + BURST_BITS
    for _ in range(BURSTS):
        starts.append(slot * UI)
        slot += burst + BURST_GAP_UI
    return starts, (slot - BURST_GAP_UI) * UI + TAIL


def gate_slots(starts, flight, latency):
    """First bench clock edge and the gate word, so that each gate transition falls mid-way in a low strobe phase.

    The gate opens before the first gated preamble cycle and closes once the strobe idles after the postamble.
    """
    cycles = PREAMBLE_CYCLES + BURST_BITS // 2 + POSTAMBLE_CYCLES
    opens = [start + (2 * (PREAMBLE_CYCLES - GATED_PREAMBLE_CYCLES) - 0.5) * UI + flight for start in starts]
    closes = [start + (2 * cycles + 0.5) * UI + flight for start in starts]
    origin = (opens[0] - latency) % (4 * UI)
    while origin < SERIALISER_FIRST_EDGE:
        origin += 4 * UI
    slot_of = [int(round((t - origin - latency) / UI)) for t in opens + closes]
    slots = [0] * (max(slot_of) + 8)
    for first, last in zip(slot_of[:BURSTS], slot_of[BURSTS:]):
        slots[first:last] = [1] * (last - first)
    return origin, slots


def burst_bits(bits, part, burst):
    first = (part * BURSTS + burst) * BURST_BITS
    return bits[first:first + BURST_BITS]


def read_lane(corner, codes, read, channel, flight, latency, part):
    starts, stop = read_timeline()
    origin, slots = gate_slots(starts, flight, latency)
    victim, aggressors = read["victim"], read["aggressors"]
    lines = {"v": [], "a1": [], "a2": []}
    strobe_windows = []
    for burst, start in enumerate(starts):
        data_start = start + 2 * PREAMBLE_CYCLES * UI
        lines["v"].append((data_start + read["skew"], burst_bits(victim, part, burst)))
        lines["a1"].append((data_start, burst_bits(aggressors[0], part, burst)))
        lines["a2"].append((data_start, burst_bits(aggressors[1], part, burst)))
        strobe_windows.append((start, PREAMBLE_CYCLES + BURST_BITS // 2 + POSTAMBLE_CYCLES))
    sources = []
    for name, bursts in lines.items():
        points = [(0.0, 0.0)]
        for start, bits in bursts:
            points += dram.bit_pwl(bits, start, corner.vddq)[1:]
        sources += [dram.driver_text(f"dram_{name}", points, f"far_{name}"),
                    f"Cdram_{name} far_{name} 0 {dram.PAD_F:.4g}"]
    sources.append(dram.driver_text("dram_t", dram.strobe_pwl(strobe_windows, corner.vddq), "far_t"))
    sources.append(dram.driver_text("dram_c", dram.strobe_pwl(strobe_windows, corner.vddq, invert=True), "far_c"))
    other = [line for prefix in ("a1", "a2") for line in dq_front(corner, codes, f"near_{prefix}", prefix, False)]
    body = "\n".join([
        *supplies(corner, ["tie", "odt", "tx", "lane", "ref", "strobe"], ["io", "tx", "ref"]),
        *sources,
        *phase_clocks(corner, origin),
        *word_sources(corner, "g", slots, origin),
        "Xgate g0 g1 g2 g3 ck0 ck90 ck180 ck270 gate vdd_strobe 0 ser4",
        "Xchan near_a1 near_v near_a2 far_a1 far_v far_a2 chan10_3",
        *dq_front(corner, codes, "near_v", "v", True),
        *other,
        *strobe_front(corner, codes),
        f"Xdly rx_clk {tie(codes['dly'], 8, 'vdd_strobe')} ck ckb vdd_strobe 0 dly_line",
        *other_lanes_load(),
        f"Xref {tie(read['hi'], 6, 'vdd_ref')} {tie(read['lo'], 6, 'vdd_ref')} ref_hi ref_lo vdd_ref vddq_ref 0 "
        "vref_dac",
        *slicers("near_v", "ck", "ckb", trims=read["trims"]),
        "Xmux e_hi e_lo o_hi o_lo 0 0 de do vdd_lane 0 dfe_mux",
        "Xret de do ck ckb gate q3 q2 q1 q0 rck vdd_lane 0 retimer",
        # The retimer's operating point can fail to converge with the gate low, so its late-reset node is
        # started at its DC value.
        f".ic v(xret.hold)={corner.vdd:.6g}",
        *[f"Cq{n} q{n} 0 {{2f*cspread}}" for n in range(4)],
        "Crck rck 0 {5f*cspread}",
        wires(["near_v", "near_a1", "near_a2", "near_t", "near_c", "rx_clk", "ck", "ckb", "ref_hi", "ref_lo",
               "e_hi", "e_lo", "o_hi", "o_lo", "de", "do", "gate", "q0", "q1", "q2", "q3", "rck", "g0", "g1", "g2",
               "g3", "ck0", "ck90", "ck180", "ck270"]),
    ])
    vectors = ["v(near_v)", "v(ck)", "v(ckb)", "v(ref_hi)", "v(ref_lo)", "v(gate)", "v(rck)", "v(q0)", "v(q1)",
               "v(q2)", "v(q3)", "i(vlane)", "i(vref)", "i(vqref)", "i(vodt)", "i(vtx)", "i(vqtx)", "i(vstrobe)",
               "i(vdram_v)"]
    return deck(corner, f"read{part}", "read lane", body, stop, vectors, channel, "read"), starts


def read_results(corner, path, starts, read, first_data, pulse, part):
    """Bits, eye samples, model samples and energy of one read deck."""
    data = measure.read_wrdata(path, ["v(near_v)", "v(ck)", "v(rck)", "v(q0)", "v(gate)"])
    t = data["time"]
    offset = first_data
    # the gate serialiser may power up high for its first cycles, so only edges after the first opening count
    gate_rise = measure.crossings(t, data["v(gate)"], corner.vdd / 2, "rise")
    gate_fall = measure.crossings(t, data["v(gate)"], corner.vdd / 2, "fall")
    gate_fall = gate_fall[gate_fall > gate_rise[0]] if gate_rise.size else gate_fall
    if len(gate_rise) != BURSTS or len(gate_fall) != BURSTS:
        raise LaneError(f"read{part}: the gate did not open and close once a burst")
    grid, responses, _, base = pulse
    result = {"errors": 0, "bits": 0, "bit": [], "previous": [], "group": [], "times": [], "model": []}
    for burst in range(BURSTS):
        window = (gate_rise[burst], min(gate_fall[burst] + TAIL, t[-1]))
        received = measure.decode_nibbles(t, data["v(rck)"], [data[f"v(q{n})"] for n in range(4)], corner.vdd,
                                          window)
        sent = burst_bits(read["victim"], part, burst)
        wrong, count = measure.compare_bits(sent, received, offset) if len(received) > offset else (0, 0)
        result["errors"] += wrong + (len(sent) - count)
        result["bits"] += len(sent)

        # strobe edges at the slicers while the gate was open, in decision order
        edges = measure.crossings(t, data["v(ck)"], corner.vdd / 2, "both")
        edges = edges[(edges > gate_rise[burst]) & (edges < gate_fall[burst] + TAIL)]
        if edges.size == 0 or measure.sample(t, data["v(ck)"], [edges[0] + 20e-12])[0] < corner.vdd / 2:
            raise LaneError(f"read{part}: the first gated strobe edge at the slicers is not a rising one")
        chosen = []
        for index in range(1, len(sent)):
            decision = index + offset
            if decision >= len(edges):
                break
            chosen.append(edges[decision])
            result["bit"].append(sent[index])
            result["previous"].append(sent[index - 1])
            result["group"].append(decision % 2)

        # the model's pad voltage at the same instants, from the same pattern
        launch = starts[burst] + 2 * PREAMBLE_CYCLES * UI
        chosen = np.array(chosen)
        lines = [sent] + [burst_bits(bits, part, burst) for bits in read["aggressors"]]
        launches = [launch + read["skew"], launch, launch]
        result["model"].append(base + sum(superposition.superpose_at(grid, response, line, start, chosen)
                                          for response, line, start in zip(responses, lines, launches)))
        result["times"].append(chosen)
    times = np.concatenate(result["times"])
    result["thresholds"] = (float(np.median(data["v(ref_lo)"])), float(np.median(data["v(ref_hi)"])))
    result["value"] = measure.sample(t, data["v(near_v)"], times)
    result["model"] = np.concatenate(result["model"])
    result["width"] = measure.eye_width(t, data["v(near_v)"], times, result["bit"], result["previous"],
                                        result["thresholds"], result["group"], UI)

    # energy over the bursts, with one eighth of the strobe path
    spans = [(gate_rise[n], min(gate_fall[n] + TAIL, t[-1])) for n in range(BURSTS)]

    def joules(source, volts, share=1.0):
        return share * sum(measure.energy(t, volts, -data[f"i({source})"], a, b) for a, b in spans)

    result["own_j"] = (joules("vlane", corner.vdd) + joules("vref", corner.vdd) + joules("vqref", corner.vddq)
                       + joules("vodt", corner.vdd) + joules("vtx", corner.vdd) + joules("vqtx", corner.vddq)
                       + joules("vstrobe", corner.vdd, 1.0 / LANES_PER_BYTE))
    result["dram_j"] = joules("vdram_v", corner.vddq)
    return result


def combine_reads(parts):
    """One eye over every deck's samples; the width is the narrowest deck's."""
    joined = {key: np.concatenate([np.asarray(part[key]) for part in parts])
              for key in ("bit", "previous", "group", "value", "model")}
    thresholds = parts[0]["thresholds"]
    if any(abs(a - b) > 1e-3 for part in parts for a, b in zip(part["thresholds"], thresholds)):
        raise LaneError("read decks disagree on the thresholds")
    groups = joined["group"]
    bits = sum(part["bits"] for part in parts)
    return {
        "errors": sum(part["errors"] for part in parts), "bits": bits,
        "height": measure.conditioned_height(joined["value"], joined["bit"], joined["previous"], thresholds, groups),
        "model": measure.conditioned_height(joined["model"], joined["bit"], joined["previous"], thresholds, groups),
        "width": min(part["width"] for part in parts),
        "read_pj": sum(part["own_j"] for part in parts) / bits * 1e12,
        "dram_pj": sum(part["dram_j"] for part in parts) / bits * 1e12,
    }


# WRITE LANE

def write_lane(corner, codes, channel, part):
    payload = dram.prbs(7, WRITE_DECKS * WRITE_BITS, seed=0x2B)[part * WRITE_BITS:(part + 1) * WRITE_BITS]
    bits = np.concatenate((WRITE_MARKER, payload)).astype(int)
    cycles = len(bits) // 4
    first_edge = 0.3e-9
    stop = first_edge + (cycles + 3) * 4 * UI
    phase_sources = phase_clocks(corner, first_edge)
    data_sources = word_sources(corner, "d", list(bits), first_edge)
    wck = [f"Vwck_t wck_src 0 pulse(0 {corner.vdd:.6g} {first_edge:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})",
           f"Vwck_c wckb_src 0 pulse({corner.vdd:.6g} 0 {first_edge:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})",
           "Rwck_t wck_src wck 200", "Rwck_c wckb_src wckb 200"]
    body = "\n".join([
        *supplies(corner, ["tie", "ser", "tx", "wck", "odt"], ["io", "tx", "wck"]),
        *phase_sources, *data_sources, *wck,
        "Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 din vdd_ser 0 ser4",
        f"Xtx din {tie(codes['pu'], 6)} {tie(codes['pd'], 6)} {tie(63, 6)} vtie near_v vdd_tx vddq_tx 0 txdrv",
        "Xpad near_v vddq_io 0 pad",
        f"Xodt near_v 0 {tie(codes['pd'], 6)} vdd_odt 0 odt",
        "Xchan near_a1 near_v near_a2 far_a1 far_v far_a2 chan10_3",
        f"Rnear_a1 near_a1 0 {dram.DRIVER_OHM:g}", f"Rnear_a2 near_a2 0 {dram.DRIVER_OHM:g}",
        f"Cnear_a1 near_a1 0 {dram.PAD_F:.4g}", f"Cnear_a2 near_a2 0 {dram.PAD_F:.4g}",
        dram.receiver_text("dram_v", "far_v"), dram.receiver_text("dram_a1", "far_a1"),
        dram.receiver_text("dram_a2", "far_a2"),
        "Xwck wck wckb wck_t wck_c vdd_wck vddq_wck 0 wckdrv",
        # The predriver starts at its DC state for wck low. From all nodes at zero, Newton's first try at the
        # operating point stopped on a singular matrix at N_ckb2p's inactive self-heating node, and gmin
        # stepping then found the same solution.
        f".nodeset v(xwck.ck_n)={corner.vdd:.6g} v(xwck.ck_gate)=0 v(xwck.ckb_n)=0 "
        f"v(xwck.ckb_gate)={corner.vdd:.6g}",
        "Xwck_tpad wck_t vddq_io 0 pad", "Xwck_cpad wck_c vddq_io 0 pad",
        "Xchan_wt wck_t far_wt chan10_1", "Xchan_wc wck_c far_wc chan10_1",
        dram.receiver_text("dram_wt", "far_wt"), dram.receiver_text("dram_wc", "far_wc"),
        wires(["din", "near_v", "d0", "d1", "d2", "d3", "ck0", "ck90", "ck180", "ck270", "wck", "wckb", "wck_t",
               "wck_c"]),
    ])
    vectors = ["v(far_v)", "v(far_wt)", "v(far_wc)", "i(vser)", "i(vtx)", "i(vqtx)", "i(vwck)", "i(vqwck)",
               "i(vck0)", "i(vck90)", "i(vck180)", "i(vck270)"]
    timing = {"first_edge": first_edge, "bits": bits, "part": part}
    return deck(corner, f"write{part}", "write lane", body, stop, vectors, channel, "write"), timing


def write_results(corner, path, timing):
    data = measure.read_wrdata(path, ["v(far_v)"])
    t, v = data["time"], data["v(far_v)"]
    bits = timing["bits"]
    # levels from an even grid, because ngspice's own timepoints crowd at the edges
    even = np.arange(timing["first_edge"] + 2e-9, t[-1], 1e-12)
    low, high = np.percentile(measure.sample(t, v, even), [2, 98])
    threshold = (low + high) / 2

    # the marker's first rise locates bit 0 at the DRAM pad; training then centres the phase within one UI
    rise_bit = WRITE_MARKER.index(1)
    ones = WRITE_MARKER[rise_bit:].index(0)
    marker = [rise for rise in measure.crossings(t, v, threshold, "rise")
              if rise > timing["first_edge"] and rise + ones * UI < t[-1]
              and np.all(measure.sample(t, v, rise + (np.arange(ones) + 0.5) * UI) > threshold)]
    if not marker:
        raise LaneError(f"write{timing['part']}: no marker at the DRAM pad")
    origin = marker[0] - rise_bit * UI
    payload = np.arange(len(WRITE_MARKER), len(bits))
    best = None
    for offset in np.arange(0.05, 0.95, 0.01) * UI:
        times = origin + payload * UI + offset
        if times[-1] > t[-1]:
            continue
        height = measure.conditioned_height(measure.sample(t, v, times), bits[payload], bits[payload - 1],
                                            (threshold, threshold), np.zeros(len(payload)))
        if best is None or height > best[0]:
            best = (height, offset)
    if best is None:
        raise LaneError(f"write{timing['part']}: the record ends before the last bit")
    times = origin + payload * UI + best[1]
    received = (measure.sample(t, v, times) > threshold).astype(np.int8)
    errors, count = measure.compare_bits(bits[payload], received, 0)
    start, stop = timing["first_edge"] + len(WRITE_MARKER) * UI, timing["first_edge"] + len(bits) * UI

    def joules(source, volts, share=1.0):
        return share * measure.energy(t, volts, -data[f"i({source})"], start, stop)

    clocks = sum(joules(f"v{name}", corner.vdd) for name in ("ck0", "ck90", "ck180", "ck270"))
    own = (joules("vser", corner.vdd) + joules("vtx", corner.vdd) + joules("vqtx", corner.vddq) + clocks
           + joules("vwck", corner.vdd, 1 / LANES_PER_BYTE) + joules("vqwck", corner.vddq, 1 / LANES_PER_BYTE))
    return {"errors": errors + (len(payload) - count), "bits": len(payload), "own_j": own, "height": best[0]}


# TABLES FOR THE MODEL

TABLE_DT = 1e-12
# Stated apertures, kept above the narrowest pulse that blk_slicer_aperture finds decided (4.8, 5.6 and 4.5 ps at
# tt, ss and ff), which the project's slicer_aperture rows hold at each corner.
SLICER_APERTURE = {"tt": 8e-12, "ss": 10e-12, "ff": 6e-12}
NAMED_LANE = 0
SLICER_TABLE_CODES = sorted(set(range(0, 64, 8)) | {15, 31, 47, 63})
SLICER_SEARCH_VOLTS = 0.16
SLICER_SEARCH_STEPS = 10
RX_TRIM_CODES = 32
RX_TABLE_CODES = [0, 4, 8, 12, 15, 16, 17, 20, 24, 28, 31]
RX_RAMP_VOLTS = 0.06
RX_RAMP_START = 1e-9
RX_RAMP_TIME = 2.4e-9
RX_RAMP_TAIL = 0.2e-9
LATE_RESET_GATE_FALL = 1.4e-9
LATE_RESET_STOP = 5e-9
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def echoed_rows(corner, name, key, fields, codes):
    """Rows 'KEY code value...' that a deck's control section echoed, by code; every code must be there once."""
    pattern = re.compile(rf"{key} (\d+)" + rf" ({NUMBER})" * fields)
    rows = {}
    for line in (corner.folder / f"{name}.log").read_text(errors="replace").splitlines():
        if line.startswith(f"{key} "):
            match = pattern.fullmatch(line.strip())
            if not match or int(match[1]) in rows:
                raise LaneError(f"{name}: unreadable line {line!r}")
            rows[int(match[1])] = [float(value) for value in match.groups()[1:]]
    if sorted(rows) != sorted(codes):
        raise LaneError(f"{name}: {len(rows)} of {len(codes)} codes solved")
    return rows


def control_deck(corner, title, body, steps):
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", ".option rshunt=1e9",
                      body, ".control", "set num_threads=1", "option numdgt=9", *steps, ".endc", ".end", ""])


def vref_sweep(corner):
    """Both vref_dac outputs at every code, one operating point a code; the table takes their mean."""
    steps = []
    for code in range(VREF_CODES):
        for bit in range(6):
            level = corner.vdd * ((code >> bit) & 1)
            steps += [f"alter vhi{bit} dc = {level:.6g}", f"alter vlo{bit} dc = {level:.6g}"]
        steps += ["op", "let high = v(ref_hi)", "let low = v(ref_lo)", f"echo VREF {code} $&high $&low"]
    body = "\n".join([
        supply("ref", "vdd_ref", corner.vdd), supply("qref", "vddq_ref", corner.vddq),
        *[f"Vhi{bit} hi{bit} 0 0" for bit in range(6)], *[f"Vlo{bit} lo{bit} 0 0" for bit in range(6)],
        "Xref " + " ".join(f"hi{bit}" for bit in reversed(range(6))) + " "
        + " ".join(f"lo{bit}" for bit in reversed(range(6))) + " ref_hi ref_lo vdd_ref vddq_ref 0 vref_dac",
    ])
    run(corner, "vref_table", control_deck(corner, "vref sweep", body, steps))
    rows = echoed_rows(corner, "vref_table", "VREF", 2, range(VREF_CODES))
    return np.array([(rows[code][0] + rows[code][1]) / 2 for code in range(VREF_CODES)])


def slicer_fixture(index, reference, code, instance, cell):
    """One slicer at a trim code for a threshold search: its pad at reference + dv<index>, its reference through
    the string's 20 kohm, its own clock resistor from ck_src, and the gates of a dfe_mux input on each output."""
    return [
        f".param dv{index}=0",
        f"Vpad{index} pad{index}_src 0 {{{reference:.6g}+dv{index}}}",
        f"Rpad{index} pad{index}_src inp{index} 20",
        f"Cpad{index} inp{index} 0 {{150f*cspread}}",
        f"Vref{index} ref{index}_src 0 {reference:.6g}",
        f"Rref{index} ref{index}_src inn{index} {{20k*rspread}}",
        f"Cref{index} inn{index} 0 {{300f*cspread}}",
        f"Rck{index} ck_src ck{index} 100",
        f"{instance} inp{index} inn{index} ck{index} {tie(code, 6, 'vdd_lane')} 0 q{index} qb{index} vdd_lane 0 {cell}",
        # each output sees the 4 fins of a dfe_mux input
        f"Nload{index}qn load_q{index} q{index} 0 0 nmos_rvt nfin=2 l=20n",
        f"Nload{index}qp load_q{index} q{index} vdd_lane vdd_lane pmos_rvt nfin=2 l=20n",
        f"Nload{index}qbn load_qb{index} qb{index} 0 0 nmos_rvt nfin=2 l=20n",
        f"Nload{index}qbp load_qb{index} qb{index} vdd_lane vdd_lane pmos_rvt nfin=2 l=20n",
    ]


def slicer_trim(corner):
    """Input-referred threshold of the slicer at SLICER_TABLE_CODES, one slicer a code, found together by
    bisection on the pad level with one decision a step (as the slicer block bench does for its trip points)."""
    reference = corner.vddq / 4
    body = [supply("lane", "vdd_lane", corner.vdd),
            f"Vck ck_src 0 pulse(0 {corner.vdd:.6g} 100p 17p 17p 139p {PERIOD:.6g})"]
    steps = [f"set low{index} = {-SLICER_SEARCH_VOLTS}" for index in range(len(SLICER_TABLE_CODES))]
    steps += [f"set high{index} = {SLICER_SEARCH_VOLTS}" for index in range(len(SLICER_TABLE_CODES))]
    nets = []
    for index, code in enumerate(SLICER_TABLE_CODES):
        body += slicer_fixture(index, reference, code, f"Xslicer{index}", "slicer")
        nets += [f"inp{index}", f"inn{index}", f"ck{index}", f"q{index}", f"qb{index}"]
    body.append(wires(nets))

    # one decision on the edge at 100 ps, read at 240 ps
    for _ in range(SLICER_SEARCH_STEPS):
        for index in range(len(SLICER_TABLE_CODES)):
            steps += [f"let mid{index} = ($low{index} + $high{index})/2", f"alterparam dv{index} = $&mid{index}"]
        steps += ["reset", "tran 1p 240p"]
        for index in range(len(SLICER_TABLE_CODES)):
            steps += [f"let decision = v(q{index})[length(v(q{index}))-1] - v(qb{index})[length(v(qb{index}))-1]",
                      "if decision gt 0", f"set high{index} = \"$&mid{index}\"", "else",
                      f"set low{index} = \"$&mid{index}\"", "end"]
        steps.append("destroy all")
    steps += [f"echo TRIP {code} $low{index} $high{index}" for index, code in enumerate(SLICER_TABLE_CODES)]
    run(corner, "slicer_table", control_deck(corner, "slicer trim", "\n".join(body), steps))
    rows = echoed_rows(corner, "slicer_table", "TRIP", 2, SLICER_TABLE_CODES)
    trips = [bisected(rows[code], SLICER_SEARCH_VOLTS, f"slicer_table code {code}") for code in SLICER_TABLE_CODES]
    return np.interp(np.arange(64), SLICER_TABLE_CODES, trips)


def rx_trim(corner):
    """Input-referred threshold of the strobe receiver (rdqs_t - rdqs_c where its received clock crosses vdd/2)
    against trim code, one receiver a code of RX_TABLE_CODES, the codes between them interpolated (the trim
    switches unit legs).

    rdqs_t ramps up and back down through the common mode of rdqs_c, and the threshold is the mean of the levels
    at the two crossings, which cancels the receiver's delay. The receiver's operating point does not converge
    reliably (its gate latch), so the deck starts from zero with uic and settles before the ramp.
    """
    common = corner.vddq / 4
    low, high = common - RX_RAMP_VOLTS, common + RX_RAMP_VOLTS
    start, stop = RX_RAMP_START, RX_RAMP_START + 2 * RX_RAMP_TIME
    ramp = dram.pwl_text([(0.0, low), (start, low), (start + RX_RAMP_TIME, high), (stop, low)], "Vt", "t_src")
    body = [supply("strobe", "vdd_strobe", corner.vdd), ramp, f"Vc c_src 0 {common:.6g}",
            f"Vgate gate_src 0 {corner.vdd:.6g}"]
    nets = []
    for code in RX_TABLE_CODES:
        trim = [f"trim{bit}_{code}" for bit in reversed(range(5))]
        body += [f"Rt{code} t_src rdqs_t{code} 40", f"Rc{code} c_src rdqs_c{code} 40",
                 f"Rgate{code} gate_src gate{code} 1k",
                 *[f"Rtrim{bit}_{code} {'vdd_strobe' if (code >> bit) & 1 else '0'} trim{bit}_{code} 1k"
                   for bit in range(5)],
                 f"Xrx{code} rdqs_t{code} rdqs_c{code} 0 {' '.join(trim)} gate{code} clk{code} vdd_strobe 0 rdqs_rx",
                 f"Cclk{code} clk{code} 0 {{1f*cspread}}"]
        nets += [f"rdqs_t{code}", f"rdqs_c{code}", f"clk{code}"]
    body.append(wires(nets))
    vectors = [f"v(xrx{code}.rx)" for code in RX_TABLE_CODES]
    text = deck(corner, "rx_table", "receiver trim", "\n".join(body), stop + RX_RAMP_TAIL, vectors, kind="slow",
                uic=True)
    data = measure.read_wrdata(run(corner, "rx_table", text), vectors)
    trips = [ramp_threshold(data["time"], data[vector], corner.vdd / 2) for vector in vectors]
    return np.interp(np.arange(RX_TRIM_CODES), RX_TABLE_CODES, trips)


def ramp_threshold(t, v, level):
    """Mean input of the receiver trim ramp at the output's crossing on the way up and on the way down, relative to
    the common mode."""
    crossings = measure.crossings(t, v, level, "both")
    up = crossings[(crossings > RX_RAMP_START) & (crossings < RX_RAMP_START + RX_RAMP_TIME)]
    down = crossings[(crossings > RX_RAMP_START + RX_RAMP_TIME) & (crossings < RX_RAMP_START + 2 * RX_RAMP_TIME)]
    if up.size != 1 or down.size != 1:
        raise LaneError(f"rx_table: {up.size} crossings on the rising ramp and {down.size} on the falling one")
    rising = -RX_RAMP_VOLTS + 2 * RX_RAMP_VOLTS * (up[0] - RX_RAMP_START) / RX_RAMP_TIME
    falling = RX_RAMP_VOLTS - 2 * RX_RAMP_VOLTS * (down[0] - RX_RAMP_START - RX_RAMP_TIME) / RX_RAMP_TIME
    return (rising + falling) / 2


def bisected(bounds, search, where):
    """Mid-point of a bisection's final bounds; a search that never left an end of its range has no answer."""
    low, high = bounds
    if not -search < low < high < search:
        raise LaneError(f"{where}: the threshold lies outside +-{search * 1e3:g} mV")
    return (low + high) / 2


def late_reset(corner):
    """Time from the gate's fall to the retimer's divider reset, with the strobe still toggling."""
    gate = dram.pwl_text([(0.0, 0.0), (0.3e-9, 0.0), (0.32e-9, corner.vdd), (LATE_RESET_GATE_FALL, corner.vdd),
                          (LATE_RESET_GATE_FALL + 20e-12, 0.0)], "Vgate", "gate_src")
    body = "\n".join([
        supply("lane", "vdd_lane", corner.vdd),
        f"Vck ck_src 0 pulse(0 {corner.vdd:.6g} 0.5n 18p 18p {UI - 18e-12:.6g} {PERIOD:.6g})",
        f"Vckb ckb_src 0 pulse({corner.vdd:.6g} 0 0.5n 18p 18p {UI - 18e-12:.6g} {PERIOD:.6g})",
        "Rck ck_src ck 300", "Rckb ckb_src ckb 300",
        gate, "Rgate gate_src gate 1k",
        "Xret 0 0 ck ckb gate q3 q2 q1 q0 rck vdd_lane 0 retimer",
        *[f"Cq{n} q{n} 0 {{2f*cspread}}" for n in range(4)],
        "Crck rck 0 {5f*cspread}",
        # the retimer's operating point can fail to converge with the gate low, so its late-reset node is
        # started at its DC value
        f".ic v(xret.hold)={corner.vdd:.6g}",
        wires(["ck", "ckb", "gate", "q0", "q1", "q2", "q3", "rck"]),
    ])
    vectors = ["v(gate)", "v(xret.rst)"]
    data = measure.read_wrdata(run(corner, "late_reset", deck(corner, "late_reset", "retimer late reset", body,
                                                              LATE_RESET_STOP, vectors, kind="slow")), vectors)
    t, level = data["time"], corner.vdd / 2
    falls = measure.crossings(t, data["v(gate)"], level, "fall")
    rises = measure.crossings(t, data["v(xret.rst)"], level, "rise")
    if falls.size != 1:
        raise LaneError(f"late_reset: the gate fell {falls.size} times")
    later = rises[rises > falls[0]]
    if later.size == 0:
        raise LaneError("late_reset: the divider reset never asserted after the gate fell")
    return float(later[0] - falls[0])


def pulse_table(pulse):
    grid, responses, high, base = pulse
    every = int(round(TABLE_DT / (grid[1] - grid[0])))
    victim, aggressor1, aggressor2 = (response[::every].tolist() for response in responses)
    return {"dt": TABLE_DT, "victim": victim, "aggressor1": aggressor1, "aggressor2": aggressor2,
            "base": float(base), "high": float(high)}


def zq_entry(corner):
    """The ZQ comparator's offset and resolution from its own deck, with its stated sigma and largest offset."""
    from tb import zq
    try:
        figures = zq.zq_table(corner)
    except zq.ZqError as error:
        raise LaneError(f"zq: {error}") from None
    return {name: float(figures[name]) for name in ("offset", "resolution", "sigma", "largest")}


def measure_tables(corner, channel):
    """The model's tables at this corner (the contract's Tables fields), written as tables.json in its folder."""
    channel = Path(channel)
    channel13 = channel.with_name("channel_13db.sp")
    if not channel13.is_file():
        raise LaneError(f"{channel13}: missing")
    pull_up, pull_down = leg_sweep(corner)
    codes = {"pu": nearest_code(pull_up), "pd": nearest_code(pull_down)}
    with ThreadPoolExecutor(4) as pool:
        # longest first
        delay_job = pool.submit(strobe_table, corner, codes, channel, DELAY_TABLE_CODES, "delay_table", "delay")
        zq_job = pool.submit(zq_entry, corner)
        pulse_job = pool.submit(pulse_response, corner, codes, channel)
        pulse13_job = pool.submit(pulse_response, corner, codes, channel13, "chan13_3", "pulse13")
        slicer_job = pool.submit(slicer_trim, corner)
        rx_job = pool.submit(rx_trim, corner)
        vref_job = pool.submit(vref_sweep, corner)
        latency_job = pool.submit(serialiser_latency, corner)
        reset_job = pool.submit(late_reset, corner)
        rising, falling, flight = delay_job.result()
        late = reset_job.result()
        tables = {
            "corner": corner.name, "vdd": corner.vdd, "vddq": corner.vddq, "ui": UI,
            "pulse": pulse_table(pulse_job.result()),
            "pulse13": pulse_table(pulse13_job.result()),
            "legs": {"pu_ohm": pull_up.tolist(), "pd_ohm": pull_down.tolist()},
            "zq": zq_job.result(),
            "vref": {"volts": vref_job.result().tolist()},
            "delay": {"codes": list(DELAY_TABLE_CODES), "rising": rising.tolist(), "falling": falling.tolist()},
            "slicer": {"trim_shift": slicer_job.result().tolist(), "aperture": SLICER_APERTURE[corner.name]},
            # the delay table holds the strobe path's own duty-cycle error, so none is added on top of it
            "rx": {"trim_shift": rx_job.result().tolist(), "dcd": 0.0},
            "timing": {"late_reset_min": late, "late_reset_max": late, "gate_latency": latency_job.result(),
                       "flight": float(flight)},
            "generated_by": f"tb/lane.py --model at {corner.name}, on transistors",
        }
    (corner.folder / "tables.json").write_text(json.dumps(tables, allow_nan=False))
    extras = {"pulse": pulse_job.result(), "latency": tables["timing"]["gate_latency"]}
    return tables, extras


def table_figures(tables):
    delay, slicer, rx = tables["delay"], tables["slicer"]["trim_shift"], tables["rx"]["trim_shift"]
    middle = (np.array(delay["rising"]) + np.array(delay["falling"])) / 2
    steps = np.diff(middle) / np.diff(delay["codes"])
    return {
        "pulse_peak_mv": max(tables["pulse"]["victim"]) * 1e3,
        "pulse13_peak_mv": max(tables["pulse13"]["victim"]) * 1e3,
        "pulse_high_mv": tables["pulse"]["high"] * 1e3, "pulse_base_mv": tables["pulse"]["base"] * 1e3,
        "leg_pu_min_ohm": min(tables["legs"]["pu_ohm"]), "leg_pu_max_ohm": max(tables["legs"]["pu_ohm"]),
        "leg_pd_min_ohm": min(tables["legs"]["pd_ohm"]), "leg_pd_max_ohm": max(tables["legs"]["pd_ohm"]),
        "vref_min_mv": tables["vref"]["volts"][0] * 1e3, "vref_max_mv": tables["vref"]["volts"][-1] * 1e3,
        "delay_codes": len(delay["codes"]), "delay_min_ps": middle[0] * 1e12, "delay_max_ps": middle[-1] * 1e12,
        "delay_least_step_ps": steps.min() * 1e12, "delay_largest_step_ps": steps.max() * 1e12,
        "dcd_ps": float(np.median(np.array(delay["rising"]) - np.array(delay["falling"]))) * 1e12,
        "slicer_trim_low_mv": slicer[0] * 1e3, "slicer_trim_reset_mv": slicer[SLICER_TRIM_ZERO] * 1e3,
        "slicer_trim_high_mv": slicer[-1] * 1e3,
        "rx_trim_low_mv": rx[0] * 1e3, "rx_trim_reset_mv": rx[RX_TRIM_ZERO] * 1e3, "rx_trim_high_mv": rx[-1] * 1e3,
        "late_reset_ns": tables["timing"]["late_reset_max"] * 1e9,
        "gate_latency_ps": tables["timing"]["gate_latency"] * 1e12, "flight_ps": tables["timing"]["flight"] * 1e12,
        "zq_offset_mv": tables["zq"]["offset"] * 1e3, "zq_resolution_mv": tables["zq"]["resolution"] * 1e3,
    }


# MAIN

def channel_flight(grid, response):
    """Time for the pulse response to reach half its peak, taken as the channel's flight time."""
    return float(grid[np.argmax(response > response.max() / 2)])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def trained_read(trained, lane):
    """The victim's codes from the training: its thresholds and trims, its byte's delay, and the lane's pattern."""
    byte = lane // LANES_PER_BYTE
    victim, aggressors = superposition.pattern_bits(READ_DECKS * BURSTS * BURST_BITS)
    trims = trained["slc_trim"][lane]
    return {"hi": trained["vref_hi"][lane], "lo": trained["vref_lo"][lane],
            "trims": dict(zip(SLICERS, trims)), "rx": trained["rx_trim"][byte], "dly": trained["dly_code"][byte],
            "first_data": trained["bit_slip"][byte], "skew": float(phy.default_skews()[lane]),
            "victim": victim, "aggressors": aggressors}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model or lane bench at the corner that signoff sets.")
    parser.add_argument("--model", action="store_true", help="stop after the tables, the training and the model")
    options = parser.parse_args(argv)
    corner = Corner()
    subprocess.run([sys.executable, str(ROOT / "tb" / "channel.py"), "--out-dir", str(corner.folder)],
                   check=True, stdout=subprocess.DEVNULL)
    channel = corner.folder / "channel_10db.sp"
    if not channel.is_file():
        raise LaneError("the channel generator wrote no netlist")

    # tables, training by the RTL, and the model
    tables, extras = measure_tables(corner, channel)
    figures = table_figures(tables)
    model, trained = model_bench.model_figures(corner, run, corner.folder / "tables.json")
    figures.update(model)
    if options.model:
        show({**figures, "cpu_s": cpu_seconds()})
        return

    # read and write lanes side by side, on the named lane's trained codes
    read = trained_read(trained, NAMED_LANE)
    codes = {"pu": trained["drv_pu"], "pd": trained["drv_pd"], "dly": read["dly"], "rx": read["rx"]}
    pulse = extras["pulse"]
    flight = channel_flight(pulse[0], pulse[1][0])
    reads = [read_lane(corner, codes, read, channel, flight, extras["latency"], part) for part in range(READ_DECKS)]
    writes = [write_lane(corner, codes, channel, part) for part in range(WRITE_DECKS)]
    with ThreadPoolExecutor(READ_DECKS + WRITE_DECKS) as pool:
        read_jobs = [pool.submit(run, corner, f"read{part}", text) for part, (text, _) in enumerate(reads)]
        write_jobs = [pool.submit(run, corner, f"write{part}", text) for part, (text, _) in enumerate(writes)]
        read_paths = [job.result() for job in read_jobs]
        write_paths = [job.result() for job in write_jobs]
    result = combine_reads([read_results(corner, path, starts, read, read["first_data"], pulse, part)
                            for part, (path, (_, starts)) in enumerate(zip(read_paths, reads))])
    written = [write_results(corner, path, timing) for path, (_, timing) in zip(write_paths, writes)]
    write_bits = sum(part["bits"] for part in written)
    agreement = abs(result["model"] - result["height"]) / abs(result["height"]) * 100

    figures.update({
        "lane": NAMED_LANE, "hi_code": read["hi"], "lo_code": read["lo"], "dly_code": read["dly"],
        "rx_code": read["rx"], "first_data": read["first_data"], "skew_ps": read["skew"] * 1e12,
        **{f"trim_{name}": code for name, code in read["trims"].items()},
        "errors": result["errors"], "bits": result["bits"],
        "eye_mv": result["height"] * 1e3, "eye_ui": result["width"],
        "model_eye_mv": result["model"] * 1e3, "agreement_pct": agreement,
        "read_pj": result["read_pj"], "dram_odt_pj": result["dram_pj"],
        "write_pj": sum(part["own_j"] for part in written) / write_bits * 1e12,
        "write_errors": sum(part["errors"] for part in written), "write_bits": write_bits,
        "write_eye_mv": min(part["height"] for part in written) * 1e3,
        "cpu_s": cpu_seconds(),
    })
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, MeasureError, ModelError, MarginError, TableError, model_bench.ModelBenchError,
            subprocess.SubprocessError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
