"""The model's tables at one corner, each from a short deck on the corner's transistors."""

import copy
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import dram  # noqa: E402
from tb import measure  # noqa: E402
from tb import zq  # noqa: E402
from tb.spice import (NUMBER, DeckError, PERIOD, UI, bisected, control_deck, deck, echoed_rows,  # noqa: E402
                      merged_netlist, run, supplies, supply, tie, wires)

LEG_TARGET_OHM = 240.0
SLICER_TRIM_ZERO = 32
RX_TRIM_ZERO = 16
VREF_CODES = 64
LANES_PER_BYTE = 8

# Clock-pin load of one lane, for the seven lanes that are not simulated. These were set before the pins were
# measured (about 0.4 fF a slicer and 1 fF a retimer), so they err high and slow the strobe edges.
SLICER_CK_F = 2.0e-15
RETIMER_CK_F = 3.0e-15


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
                raise DeckError(f"{name}: unreadable line {line!r}")
            rows[int(match[1])] = float(match[2])
    if sorted(rows) != list(range(64)):
        raise DeckError(f"{name}: {len(rows)} of 64 codes solved")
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
        f"X{prefix}tx 0 0 {tie(codes['pu'], 6)} {tie(codes['pd'], 6)} {tie(63, 6)} 0 {pad} vdd_tx vddq_tx 0 txdrv",
    ]


SLICERS = ("e_hi", "e_lo", "o_hi", "o_lo")


def slicers(inp, ck, ckb, cal="0", trims=None):
    """The four slicers in the order e_hi, e_lo, o_hi, o_lo, each at its own trim code (the reset code if none)."""
    trims = trims or {name: SLICER_TRIM_ZERO for name in SLICERS}
    pins = {"e_hi": ("Xeh", "ref_hi", ck), "e_lo": ("Xel", "ref_lo", ck), "o_hi": ("Xoh", "ref_hi", ckb),
            "o_lo": ("Xol", "ref_lo", ckb)}
    return [f"{pins[name][0]} {inp} {pins[name][1]} {pins[name][2]} {tie(trims[name], 6, 'vdd_lane')} {cal} "
            f"{name} {name}b vdd_lane 0 slicer" for name in SLICERS]


# PULSE RESPONSE

# every response is below 0.02 mV from 3 ns after its pulse (tt, 10 and 13 dB)
PULSE_WINDOW = 3e-9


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
STROBE_HOLD_CYCLES = 2
STROBE_WINDOW_LAG = 0.2
STROBE_WINDOW_EARLY = 0.1
STROBE_START = 1e-9
STROBE_DRAIN_CYCLES = 7  # idle strobe periods after the last edge, longer than the line's largest delay at ss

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
        f"Xrx near_t near_c 0 {tie(codes.get('rx', RX_TRIM_ZERO), 5, 'vdd_strobe')} gate rx_clk rx_raw vdd_strobe 0 "
        "rdqs_rx",
        RAW_LOAD.format(node="rx_raw"),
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
    output (the flight), in one deck that steps the code every hold strobe periods, with the deck's rising ck
    edges."""
    cycles = STROBE_LEAD_CYCLES + hold * len(table_codes) + 1
    stop = STROBE_START + (cycles + STROBE_DRAIN_CYCLES) * PERIOD
    last_launch = STROBE_START + (cycles - 1) * PERIOD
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
    rises = measure.crossings(t, data["v(ck)"], level, "rise")
    falls = measure.crossings(t, data["v(ck)"], level, "fall")
    receiver = measure.crossings(t, data["v(rx_clk)"], level, "rise")
    for node, edges in (("ck", np.concatenate([rises, falls])), ("the receiver", receiver)):
        if edges.size and edges.max() > stop - PERIOD:
            raise DeckError(f"{name}: {node} still toggles in the last period, so the strobe has not drained")
    rising, falling = strobe_delays(rises, falls, len(table_codes), hold, last_launch)
    flight = strobe_flight(receiver, last_launch)
    return rising, falling, flight, rises


def strobe_delays(rises, falls, count, hold, last_launch):
    """Rising and falling delay of each code from the ck edges of the table deck, whose last DRAM rising edge is
    at last_launch.

    Each code's edge is the last in the strobe period that ends STROBE_WINDOW_LAG periods after the next code
    change. The line takes longer than that from its tap selection to ck, so the edge was selected under the code.
    A change stretches one period by the step in delay, and at ss the delay still settles over the next edges, so
    the window may hold two edges a little less than a period apart. The delay is known there only modulo a
    period, so it is unwrapped over the codes and placed by the last ck edge, which answers the last DRAM edge
    under the last code. The first edge cannot place it, because a slow line swallows the receiver's first short
    pulse.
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
                raise DeckError(f"code {index} of the delay table: {inside.size} ck {kind} edges in its window")
            phases[kind].append((inside[-1] - STROBE_START - launch) % PERIOD)
    rising = np.unwrap(np.array(phases["rise"]) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    falling = np.unwrap(np.array(phases["fall"]) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    rising += np.rint((rises[-1] - last_launch - rising[-1]) / PERIOD) * PERIOD
    falling += np.rint((rising - falling)[0] / PERIOD) * PERIOD
    return rising, falling


def lost_pulses(rises, first_delay):
    """Leading pulses of the table deck's strobe that never reached ck, from its first ck rising edge and the
    first code's rising delay."""
    rises = np.asarray(rises)
    started = rises[rises > STROBE_START]
    if started.size == 0:
        raise DeckError("no strobe edge reached the slicers")
    lost = int(np.rint((started[0] - STROBE_START - first_delay) / PERIOD))
    if not 0 <= lost < STROBE_LEAD_CYCLES:
        raise DeckError(f"the first ck edge answers strobe pulse {lost}, not one of the first {STROBE_LEAD_CYCLES}")
    return lost


def strobe_flight(rises, last_launch):
    """Delay from a DRAM rising strobe edge to the receiver's output, from the settled edges of the table deck,
    placed by the last output edge, which answers the DRAM's last rising edge at last_launch."""
    rises = np.asarray(rises)
    rises = rises[rises > STROBE_START]
    if rises.size < STROBE_LEAD_CYCLES:
        raise DeckError("the strobe receiver's output does not toggle")
    phase = float(np.median((rises[2:] - STROBE_START) % PERIOD))
    return phase + np.rint((rises[-1] - last_launch - phase) / PERIOD) * PERIOD


# FOUR PHASES AND THE GATE SERIALISER

# Each phase is a free-running sine pulled square through tanh, with 16 ps 10-90 % edges that cross mid-rail where
# the earlier 20 ps PULSE edges did. A PULSE or PWL corner is a breakpoint after which ngspice restarts at a short
# step and first order, and the four phases held most of a read deck's corners. A B-source with the same linear
# corners sets no breakpoint and stopped a read deck at ff with a time step too small at ck180, so the edge here
# has no corner at all.
CLOCK_SHARPNESS = 13.66  # tanh argument at the top of the sine, for 16 ps 10-90 % edges


def phase_clocks(corner, first_edge):
    """The bench's four 1.6 GHz phases, each behind 200 ohm, ck0 rising through mid-rail 10 ps after first_edge."""
    lines = []
    radians = 2 * math.pi / (4 * UI)
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        middle = first_edge + index * UI + 10e-12
        lines += [
            f"B{name} {name}_src 0 v = {corner.vdd / 2:.6g} * (1 + tanh({CLOCK_SHARPNESS:g} * "
            f"sin({radians:.9g} * (time - {middle:.6g}))))",
            f"R{name} {name}_src {name} 200"]
    return lines


# Data arrival at ser4 after the ck0 edge at the logic's port, which reaches ser4 with matched delay: the latest
# transmit port at the slow corner and the earliest at the fast corner, from the flow's sign-off timing. tt takes
# the slow corner's figure, because the flow has no typical library. The corner is told by its supply, as in
# blk_ser4.
TRANSMIT_LAUNCH_SLOW = 333.2e-12
TRANSMIT_LAUNCH_FAST = 123.5e-12
FAST_SUPPLY = 0.72


def transmit_launch(corner):
    return TRANSMIT_LAUNCH_FAST if corner.vdd > FAST_SUPPLY else TRANSMIT_LAUNCH_SLOW


def word_sources(corner, prefix, slots, first_edge):
    """Four PWL bits of a serialiser, cycle c carrying slots 4c..4c+3, each crossing mid-rail at the corner's
    launch time after ck0.

    A bit that keeps its level adds no corner, because every corner is a breakpoint that shortens the steps.
    """
    lines = []
    cycles = (len(slots) + 3) // 4
    launch = transmit_launch(corner)
    for bit in range(4):
        points = [(0.0, 0.0)]
        for cycle in range(cycles):
            index = 4 * cycle + bit
            level = corner.vdd * (slots[index] if index < len(slots) else 0)
            # ck0 crosses 10 ps after first_edge and the 20 ps ramp is half way 10 ps after it starts
            t = first_edge + cycle * 4 * UI + launch
            if level != points[-1][1]:
                points += [(t, points[-1][1]), (t + 20e-12, level)]
        if len(points) == 1:
            points.append((first_edge, 0.0))
        lines += [dram.pwl_text(points, f"V{prefix}{bit}", f"{prefix}{bit}_src"),
                  f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 200"]
    return lines


SERIALISER_FIRST_EDGE = 0.2e-9


def serialiser_latency(corner):
    """Time from the ck0 edge that launches a word to the start of its first bit at ser4's output, a cycle and a
    half plus ser4's own delay."""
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
        raise DeckError(f"serialiser: {rises.size} rising edges for one set bit")
    return float(rises[0] - launch)


# TABLES FOR THE MODEL

TABLE_DT = 1e-12
# Stated apertures, kept above the narrowest pulse that blk_slicer_aperture finds decided (4.8, 5.6 and 4.5 ps at
# tt, ss and ff), which the project's slicer_aperture rows hold at each corner.
SLICER_APERTURE = {"tt": 8e-12, "ss": 10e-12, "ff": 6e-12}
SLICER_TABLE_CODES = sorted(set(range(0, 64, 8)) | {15, 31, 47, 63})
SLICER_SEARCH_VOLTS = 0.16
SLICER_SEARCH_STEPS = 10
RX_TRIM_CODES = 32
RX_TABLE_CODES = [0, 4, 8, 12, 15, 16, 17, 20, 24, 28, 31]
RX_RAMP_VOLTS = 0.06
RX_RAMP_START = 1e-9
RX_RAMP_TIME = 2.4e-9
RX_RAMP_TAIL = 0.2e-9
# rdqs_rx's raw output drives one synchroniser flop's pin (about 0.6 fF) and a short wire
RAW_LOAD = "C{node} {node} 0 {{1f*cspread}}"
# The port that the logic's rx_static reads, and its level in cal: read over the last part of a run from rest.
RX_STATIC_PORT = "raw"
RX_STATIC_STOP = 2e-9
RX_STATIC_WINDOW = 0.3e-9
RX_STATIC_SETTLED = 0.05  # most the level may move within the window, a fraction of vdd
RX_STATIC_NEAR = 0.1  # a level within this fraction of vdd of its final one has settled
CORE_PERIOD = 2.5e-9  # clk_core
TRAINER = ROOT / "rtl" / "dq_train.sv"
LATE_RESET_GATE_FALL = 1.4e-9
LATE_RESET_STOP = 5e-9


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


OPERATING_POINT_LINE = re.compile(rf"([A-Za-z_][\w.]*) = ({NUMBER})")


def operating_point(text):
    """Node voltages that 'print all' wrote after an operating point, by node. Branch currents and the devices'
    internal nodes, whose names hold a '#', are left out."""
    values = {}
    for line in text.splitlines():
        match = OPERATING_POINT_LINE.fullmatch(line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def slicer_nodesets(corner, body, outputs, per_line=40):
    """.nodeset lines that hold every node of the slicer table deck at its operating point, each pad at its
    reference.

    Every bisection step resets the deck, and its operating point otherwise took gmin stepping each time. It is
    found once here, and each step's Newton iteration starts from it.
    """
    run(corner, "slicer_table_op", control_deck(corner, "slicer operating point", body, ["op", "print all"]))
    values = operating_point((corner.folder / "slicer_table_op.log").read_text(errors="replace"))
    missing = [node for node in outputs if node not in values]
    if missing:
        raise DeckError(f"slicer_table_op: no operating point for {', '.join(missing)}")
    nodes = list(values.items())
    return [".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in nodes[start:start + per_line])
            for start in range(0, len(nodes), per_line)]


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
    body += slicer_nodesets(corner, "\n".join(body), [f"q{index}" for index in range(len(SLICER_TABLE_CODES))])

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
    """Input-referred threshold of the strobe receiver (rdqs_t - rdqs_c where its raw output, which the logic
    reads as rx_static, crosses vdd/2) against trim code, one receiver a code of RX_TABLE_CODES, the codes between
    them interpolated (the trim switches unit legs).

    rdqs_t ramps up and back down through the common mode of rdqs_c, and the threshold is the mean of the levels
    at the two crossings, which cancels the receiver's delay. The receiver's operating point does not converge
    reliably (its gate latch), so the deck starts from zero with uic and settles before the ramp.
    """
    common = corner.vddq / 4
    low, high = common - RX_RAMP_VOLTS, common + RX_RAMP_VOLTS
    start, stop = RX_RAMP_START, RX_RAMP_START + 2 * RX_RAMP_TIME
    ramp = dram.pwl_text([(0.0, low), (start, low), (start + RX_RAMP_TIME, high), (stop, low)], "Vt", "t_src")
    body = [supply("strobe", "vdd_strobe", corner.vdd), ramp, f"Vc c_src 0 {common:.6g}"]
    nets = []
    for code in RX_TABLE_CODES:
        # the gate low and the trims on their rails: through 1 kohm to a gate alone the gate pin was a node of a few
        # femtoseconds, at which the deck at ff stopped with a time step too small
        body += [f"Rt{code} t_src rdqs_t{code} 40", f"Rc{code} c_src rdqs_c{code} 40",
                 f"Xrx{code} rdqs_t{code} rdqs_c{code} 0 {tie(code, 5, 'vdd_strobe')} 0 clk{code} raw{code} "
                 "vdd_strobe 0 rdqs_rx",
                 f"Cclk{code} clk{code} 0 {{1f*cspread}}", RAW_LOAD.format(node=f"raw{code}")]
        nets += [f"rdqs_t{code}", f"rdqs_c{code}", f"clk{code}", f"raw{code}"]
    body.append(wires(nets))
    vectors = [f"v({RX_STATIC_PORT}{code})" for code in RX_TABLE_CODES]
    text = deck(corner, "rx_table", "receiver trim", "\n".join(body), stop + RX_RAMP_TAIL, vectors, kind="slow",
                uic=True)
    data = measure.read_wrdata(run(corner, "rx_table", text), vectors)
    trips = [ramp_threshold(data["time"], data[vector], corner.vdd / 2) for vector in vectors]
    return np.interp(np.arange(RX_TRIM_CODES), RX_TABLE_CODES, trips)


def rx_static(corner):
    """Level of rdqs_rx's raw output, which the logic reads as rx_static, in cal at every trim code (a fraction of
    vdd), and the longest time that it takes to settle from rest. One receiver a code, run from rest with the gate
    low, as the logic holds it through the receiver's search. In cal the inputs are cut off, so both are held at
    the strobe's common mode only so that they do not float."""
    body = [supply("strobe", "vdd_strobe", corner.vdd), f"Vcm cm_src 0 {corner.vddq / 4:.6g}"]
    nets = []
    for code in range(RX_TRIM_CODES):
        body += [f"Xrx{code} cm_src cm_src vdd_strobe {tie(code, 5, 'vdd_strobe')} 0 clk{code} raw{code} "
                 "vdd_strobe 0 rdqs_rx",
                 f"Cclk{code} clk{code} 0 {{1f*cspread}}", RAW_LOAD.format(node=f"raw{code}")]
        nets += [f"clk{code}", f"raw{code}"]
    body.append(wires(nets))
    vectors = [f"v({RX_STATIC_PORT}{code})" for code in range(RX_TRIM_CODES)]
    text = deck(corner, "rx_static", "receiver static level in cal", "\n".join(body), RX_STATIC_STOP, vectors,
                kind="slow", uic=True)
    data = measure.read_wrdata(run(corner, "rx_static", text), vectors)
    levels = np.array([static_level(data["time"], data[vector], corner.vdd, f"rx_static code {code}")
                       for code, vector in enumerate(vectors)])
    settle = max(static_settle(data["time"], data[vector], corner.vdd, level)
                 for vector, level in zip(vectors, levels))
    return levels, settle


def static_level(t, v, vdd, where):
    """Mean level over the last RX_STATIC_WINDOW of a run, a fraction of vdd; a level still moving fails."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size == 0 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise DeckError(f"{where}: no usable samples")
    window = v[t >= t[-1] - RX_STATIC_WINDOW]
    if t[-1] - t[0] < RX_STATIC_WINDOW or window.size < 2:
        raise DeckError(f"{where}: the run is shorter than its {RX_STATIC_WINDOW * 1e12:g} ps window")
    if np.ptp(window) > RX_STATIC_SETTLED * vdd:
        raise DeckError(f"{where}: the level moves by {np.ptp(window) * 1e3:.3g} mV in its last "
                        f"{RX_STATIC_WINDOW * 1e12:g} ps")
    return float(window.mean() / vdd)


def static_settle(t, v, vdd, level):
    """Time from rest after which the port stays within RX_STATIC_NEAR of vdd of its final level (a fraction)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    away = np.flatnonzero(np.abs(v / vdd - level) > RX_STATIC_NEAR)
    if away.size == 0:
        return 0.0
    if away[-1] == t.size - 1:
        raise DeckError("rx_static: the port has not settled by the end of the run")
    return float(t[away[-1] + 1])


def rx_settle_budget(path=TRAINER):
    """Time that the logic allows rdqs_rx's raw output to settle after a trim change: RX_SETTLE_CYCLES less one
    core cycle, because its two synchroniser flops take the other two of the RX_SETTLE_CYCLES + 1."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror or error}") from None
    found = re.findall(r"^\s*parameter\s+int\s+RX_SETTLE_CYCLES\s*=\s*(\d+)\s*,", text, re.MULTILINE)
    if len(found) != 1:
        raise DeckError(f"{path}: {len(found)} RX_SETTLE_CYCLES parameters, not one")
    return (int(found[0]) - 1) * CORE_PERIOD


def static_steps(levels):
    """Times the port's level in cal crosses half of vdd from one code to the next."""
    high = np.asarray(levels, dtype=float) > 0.5
    return int(np.count_nonzero(high[1:] != high[:-1]))


def ramp_threshold(t, v, level):
    """Mean input of the receiver trim ramp at the output's crossing on the way up and on the way down, relative to
    the common mode."""
    crossings = measure.crossings(t, v, level, "both")
    up = crossings[(crossings > RX_RAMP_START) & (crossings < RX_RAMP_START + RX_RAMP_TIME)]
    down = crossings[(crossings > RX_RAMP_START + RX_RAMP_TIME) & (crossings < RX_RAMP_START + 2 * RX_RAMP_TIME)]
    if up.size != 1 or down.size != 1:
        raise DeckError(f"rx_table: {up.size} crossings on the rising ramp and {down.size} on the falling one")
    rising = -RX_RAMP_VOLTS + 2 * RX_RAMP_VOLTS * (up[0] - RX_RAMP_START) / RX_RAMP_TIME
    falling = RX_RAMP_VOLTS - 2 * RX_RAMP_VOLTS * (down[0] - RX_RAMP_START - RX_RAMP_TIME) / RX_RAMP_TIME
    return (rising + falling) / 2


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
        raise DeckError(f"late_reset: the gate fell {falls.size} times")
    later = rises[rises > falls[0]]
    if later.size == 0:
        raise DeckError("late_reset: the divider reset never asserted after the gate fell")
    return float(later[0] - falls[0])


def pulse_table(pulse):
    grid, responses, high, base = pulse
    every = int(round(TABLE_DT / (grid[1] - grid[0])))
    victim, aggressor1, aggressor2 = (response[::every].tolist() for response in responses)
    return {"dt": TABLE_DT, "victim": victim, "aggressor1": aggressor1, "aggressor2": aggressor2,
            "base": float(base), "high": float(high)}


def zq_entry(corner):
    """The ZQ comparator's offset, resolution and polarity from its own deck, with its stated sigma and largest
    offset."""
    try:
        figures = zq.zq_table(corner)
    except zq.ZqError as error:
        raise DeckError(f"zq: {error}") from None
    entry = {name: float(figures[name]) for name in ("offset", "resolution", "sigma", "largest")}
    entry["polarity"] = int(figures["polarity"])
    return entry


def measure_tables(corner, channel):
    """The model's tables at this corner (the contract's Tables fields), written as tables.json in its folder."""
    channel = Path(channel)
    channel13 = channel.with_name("channel_13db.sp")
    if not channel13.is_file():
        raise DeckError(f"{channel13}: missing")
    pull_up, pull_down = leg_sweep(corner)
    codes = {"pu": nearest_code(pull_up), "pd": nearest_code(pull_down)}
    # The strobe and pulse decks solve each run of identical units as one, as the lane's read decks do (the ODT's
    # legs, the driver's switches). The delay table moved by at most 0.001 ps and the pulse responses by 0.5 uV.
    merged = copy.copy(corner)
    merged.netlist = merged_netlist(corner)
    with ThreadPoolExecutor(4) as pool:
        # longest first
        delay_job = pool.submit(strobe_table, merged, codes, channel, DELAY_TABLE_CODES, "delay_table", "delay")
        zq_job = pool.submit(zq_entry, corner)
        pulse_job = pool.submit(pulse_response, merged, codes, channel)
        pulse13_job = pool.submit(pulse_response, merged, codes, channel13, "chan13_3", "pulse13")
        slicer_job = pool.submit(slicer_trim, corner)
        rx_job = pool.submit(rx_trim, corner)
        static_job = pool.submit(rx_static, corner)
        vref_job = pool.submit(vref_sweep, corner)
        latency_job = pool.submit(serialiser_latency, corner)
        reset_job = pool.submit(late_reset, corner)
        # The table's codes are close enough for the unwrapped delay to hold its whole periods, so its first code's
        # delay places the first ck edge among the strobe's pulses.
        rising, falling, flight, rises = delay_job.result()
        lost = lost_pulses(rises, rising[0])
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
            "rx": {"trim_shift": rx_job.result().tolist(), "dcd": 0.0,
                   "static_levels": static_job.result()[0].tolist()},
            "timing": {"late_reset_min": late, "late_reset_max": late, "gate_latency": latency_job.result(),
                       "flight": float(flight), "lost_pulses": lost},
            "generated_by": f"tb/lane.py --model at {corner.name}, on transistors",
        }
    (corner.folder / "tables.json").write_text(json.dumps(tables, allow_nan=False))
    settle = static_job.result()[1]
    extras = {"pulse": pulse_job.result(), "latency": tables["timing"]["gate_latency"],
              "rx_static": {"rx_static_settle_ps": settle * 1e12,
                            "rx_static_slack_ps": (rx_settle_budget() - settle) * 1e12}}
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
        "rx_static_steps": static_steps(tables["rx"]["static_levels"]),
        "late_reset_ns": tables["timing"]["late_reset_max"] * 1e9,
        "gate_latency_ps": tables["timing"]["gate_latency"] * 1e12, "flight_ps": tables["timing"]["flight"] * 1e12,
        "lost_pulses": tables["timing"]["lost_pulses"],
        "zq_offset_mv": tables["zq"]["offset"] * 1e3, "zq_resolution_mv": tables["zq"]["resolution"] * 1e3,
        "zq_polarity": tables["zq"]["polarity"],
    }
