#!/usr/bin/env python3
"""The model and lane benches: the model's tables and the RTL's training at the corner, then the lanes on transistors."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import phy, superposition  # noqa: E402
from model import tables as model_tables  # noqa: E402
from model.line import LineError  # noqa: E402
from model.margin import MarginError  # noqa: E402
from model.superposition import ModelError  # noqa: E402
from model.tables import TableError  # noqa: E402
from tb import dram  # noqa: E402
from tb import measure  # noqa: E402
from tb import model_bench  # noqa: E402
from tb.measure import MeasureError  # noqa: E402
from tb.spice import (Corner, DeckError, UI, cpu_seconds, deck, merged_netlist, run, show, supplies, tie,  # noqa: E402
                      wires)
from tb.tables import (LANES_PER_BYTE, SERIALISER_FIRST_EDGE, SLICERS, dq_front, measure_tables,  # noqa: E402
                       other_lanes_load, phase_clocks, slicers, strobe_front, table_figures, word_sources)

PREAMBLE_CYCLES = 4
GATED_PREAMBLE_CYCLES = 4
POSTAMBLE_CYCLES = 2
BURST_BITS = 64
BURSTS = 1
READ_DECKS = 4
BURST_GAP_UI = 28
# The deck starts with the gate low and the retimer's divider held reset (gate_at_rest), so the lead-in only has
# to let the gate serialiser run one whole word of zeros before the gate opens, behind its cycle of latency.
LEAD_IN_UI = 14
# The last rck edge of a burst comes about 0.25 ns after its gate closes, so a read deck ends 1 ns after its last
# burst's slot, and each burst is decoded and its energy summed up to 1 ns after its gate closes.
TAIL = 1.0e-9
# Deck 0 runs on past the retimer's late reset, which can write one more nibble, so that it counts every FIFO
# write of its READ.
COUNTED_DECK = 0
RESET_MARGIN = 0.5e-9
READ_PULSES = PREAMBLE_CYCLES + BURST_BITS // 2 + POSTAMBLE_CYCLES
SEQUENCER = ROOT / "rtl" / "dq_train.sv"
WRITE_MARKER = [0] * 8 + [1] * 4 + [0] * 4
WRITE_BITS = 128
WRITE_LEVELS_FROM = 2.625e-9  # the marker's first zero reaches the DRAM pad about 1.5 ns after first_edge
WRITE_DECKS = 2
# Register 0x0f holds the tap on for both bytes from reset, which is the setting for the 10 dB channel.
WRITE_TAP = True

# DRAM RECEIVER
# The write eye is judged by a stated receiver rather than an ideal sampler: its threshold may sit this far either
# side of the eye's middle, and it needs the eye open over this aperture around its sampling phase.
RECEIVER_THRESHOLD_ERROR = 5e-3
RECEIVER_APERTURE = 15e-12
RECEIVER_PHASE_STEP = 0.5e-12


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
    if slot_of[0] < 4:
        raise DeckError(f"the lead-in leaves the gate serialiser {slot_of[0]} slots before the gate opens, not 4")
    slots = [0] * (max(slot_of) + 8)
    for first, last in zip(slot_of[:BURSTS], slot_of[BURSTS:]):
        slots[first:last] = [1] * (last - first)
    return origin, slots


def gate_at_rest(corner):
    """Initial conditions of the state that a long lead-in reaches: the gate serialiser holding zeros, so the gate
    is low from the start, and the retimer's late reset charged, so its divider and start count are held reset.

    The operating point is solved with these nodes held and then released. The gate serialiser otherwise powers up
    with its output high, and the late reset then needs 2 to 2.7 ns of closed gate before the first burst.
    """
    zeros = [f"v(xgate.x_{rank}{n}.master)=0 v(xgate.{output}{n})=0"
             for rank, output in (("rank", "rank"), ("flop", "bit")) for n in range(4)]
    zeros += [f"v(xgate.x_latch{n}.hold)=0" for n in (2, 3)]
    return f".ic {' '.join(zeros)} v(xret.hold)={corner.vdd:.6g}"


def burst_bits(bits, part, burst):
    first = (part * BURSTS + burst) * BURST_BITS
    return bits[first:first + BURST_BITS]


def read_lane(corner, codes, read, channel, flight, latency, part, netlist=None, drain=0.0):
    starts, stop = read_timeline()
    stop += drain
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
        gate_at_rest(corner),
        *[f"Cq{n} q{n} 0 {{2f*cspread}}" for n in range(4)],
        "Crck rck 0 {5f*cspread}",
        wires(["near_v", "near_a1", "near_a2", "near_t", "near_c", "rx_clk", "ck", "ckb", "ref_hi", "ref_lo",
               "e_hi", "e_lo", "o_hi", "o_lo", "de", "do", "gate", "q0", "q1", "q2", "q3", "rck", "g0", "g1", "g2",
               "g3", "ck0", "ck90", "ck180", "ck270"]),
    ])
    vectors = ["v(near_v)", "v(ck)", "v(ckb)", "v(ref_hi)", "v(ref_lo)", "v(gate)", "v(rck)", "v(q0)", "v(q1)",
               "v(q2)", "v(q3)", "i(vlane)", "i(vref)", "i(vqref)", "i(vodt)", "i(vtx)", "i(vqtx)", "i(vstrobe)",
               "i(vdram_v)"]
    return deck(corner, f"read{part}", "read lane", body, stop, vectors, channel, "read", netlist=netlist), starts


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
        raise DeckError(f"read{part}: the gate did not open and close once a burst")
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
            raise DeckError(f"read{part}: the first gated strobe edge at the slicers is not a rising one")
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


# FIFO WRITES OF A READ

def logic_read_nibbles(path=SEQUENCER):
    """The nibble count that the sequencer takes as a whole READ (FULL_READ in the training sequencer)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror or error}") from None
    found = re.findall(r"^\s*localparam\s+logic\s*\[4:0\]\s*FULL_READ\s*=\s*5'd(\d+)\s*;", text, re.MULTILINE)
    if len(found) != 1:
        raise DeckError(f"{path}: {len(found)} FULL_READ declarations, not one")
    return int(found[0])


def fifo_writes(t, rck, ck, vdd, opened, stop):
    """FIFO writes (falling rck edges) and rising ck edges at the slicers from the gate's opening to stop.

    rck must be low again at stop, so that a write still held by the retimer is not missed.
    """
    if not t[0] <= opened < stop <= t[-1]:
        raise MeasureError("the READ's window lies outside the record")
    if measure.sample(t, rck, [stop])[0] > vdd / 2:
        raise MeasureError("rck is still high at the end of the READ's window")
    falls = measure.crossings(t, rck, vdd / 2, "fall")
    rises = measure.crossings(t, ck, vdd / 2, "rise")
    inside = (lambda edges: int(np.count_nonzero((edges > opened) & (edges <= stop))))
    return inside(falls), inside(rises)


def read_writes(corner, path, start, tables, reset_stop):
    """FIFO writes of the counted deck's READ on transistors, and the model's for the same gate window."""
    data = measure.read_wrdata(path, ["v(ck)", "v(rck)", "v(gate)"])
    t = data["time"]
    rises = measure.crossings(t, data["v(gate)"], corner.vdd / 2, "rise")
    falls = measure.crossings(t, data["v(gate)"], corner.vdd / 2, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    if rises.size != 1 or falls.size != 1:
        raise DeckError(f"read{COUNTED_DECK}: the gate did not open and close once")
    stop = min(falls[0] + reset_stop, t[-1])
    writes, pulses = fifo_writes(t, data["v(rck)"], data["v(ck)"], corner.vdd, rises[0], stop)
    model = phy.Phy(model_tables.load(tables))
    edges = model.strobe_edges(0, {"rx_cal": [0] * phy.BYTES}, "read7", (rises[0] - start) * 1e12,
                               (falls[0] - start) * 1e12)
    return {"fifo_writes": writes, "fifo_writes_logic": logic_read_nibbles(),
            "fifo_writes_model": phy.nibbles_written(len(edges)), "ck_pulses_lost": READ_PULSES - pulses}


def combine_reads(parts):
    """One eye over every deck's samples; the width is the narrowest deck's."""
    joined = {key: np.concatenate([np.asarray(part[key]) for part in parts])
              for key in ("bit", "previous", "group", "value", "model")}
    thresholds = parts[0]["thresholds"]
    if any(abs(a - b) > 1e-3 for part in parts for a, b in zip(part["thresholds"], thresholds)):
        raise DeckError("read decks disagree on the thresholds")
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

def post_bits(bits, tap):
    """The tap leg's stream as tx_post carries it: with the tap on, each bit the one before it inverted, zeros
    before the first; with it off, the bits themselves."""
    bits = np.asarray(bits).astype(int)
    if not tap:
        return bits.copy()
    return 1 - np.concatenate(([0], bits[:-1]))


def write_lane(corner, codes, channel, part, netlist=None, tap=WRITE_TAP):
    payload = dram.prbs(7, WRITE_DECKS * WRITE_BITS, seed=0x2B)[part * WRITE_BITS:(part + 1) * WRITE_BITS]
    bits = np.concatenate((WRITE_MARKER, payload)).astype(int)
    cycles = len(bits) // 4
    first_edge = 0.3e-9
    # the last word starts at ser4's output about 1.8 cycles after its launch edge, then crosses the channel
    stop = first_edge + (cycles + 4) * 4 * UI
    phase_sources = phase_clocks(corner, first_edge)
    data_sources = (word_sources(corner, "d", list(bits), first_edge)
                    + word_sources(corner, "p", list(post_bits(bits, tap)), first_edge))
    wck = [f"Vwck_t wck_src 0 pulse(0 {corner.vdd:.6g} {first_edge:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})",
           f"Vwck_c wckb_src 0 pulse({corner.vdd:.6g} 0 {first_edge:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})",
           "Rwck_t wck_src wck 200", "Rwck_c wckb_src wckb 200"]
    body = "\n".join([
        *supplies(corner, ["tie", "ser", "post", "tx", "wck", "odt"], ["io", "tx", "wck"]),
        *phase_sources, *data_sources, *wck,
        "Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 din vdd_ser 0 ser4",
        "Xser_post p0 p1 p2 p3 ck0 ck90 ck180 ck270 din_post vdd_post 0 ser4",
        f"Xtx din din_post {tie(codes['pu'], 6)} {tie(codes['pd'], 6)} {tie(63, 6)} vtie near_v vdd_tx vddq_tx 0 txdrv",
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
        wires(["din", "din_post", "near_v", "d0", "d1", "d2", "d3", "p0", "p1", "p2", "p3", "ck0", "ck90", "ck180",
               "ck270", "wck", "wckb", "wck_t", "wck_c"]),
    ])
    vectors = ["v(far_v)", "v(far_wt)", "v(far_wc)", "i(vser)", "i(vpost)", "i(vtx)", "i(vqtx)", "i(vwck)", "i(vqwck)",
               "i(bck0)", "i(bck90)", "i(bck180)", "i(bck270)"]
    timing = {"first_edge": first_edge, "bits": bits, "part": part, "tap": tap}
    return deck(corner, f"write{part}", "write lane", body, stop, vectors, channel, "write", netlist=netlist), timing


def receiver_eye(offsets, heights, aperture, threshold_error):
    """Eye at a receiver from the inner height at each sampling phase on an even grid.

    The height is the least over the aperture, at the phase where that is largest. The width is the span of
    phases around that phase over which the height exceeds twice the threshold error, less the aperture, in the
    unit of offsets.
    """
    offsets = np.asarray(offsets, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if offsets.ndim != 1 or offsets.shape != heights.shape or offsets.size < 3:
        raise MeasureError("phases and heights differ in shape or are too few")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(heights))):
        raise MeasureError("a phase or height is not a number")
    step = np.diff(offsets)
    if step[0] <= 0 or np.any(np.abs(step - step[0]) > 1e-6 * step[0]):
        raise MeasureError("the phases are not on an even rising grid")
    if not (aperture > 0 and threshold_error >= 0):
        raise MeasureError("the aperture must be positive and the threshold error not negative")
    span = int(round(aperture / step[0]))
    if span < 1 or span >= offsets.size:
        raise MeasureError("the aperture does not fit the grid of phases")
    windows = np.array([heights[start:start + span + 1].min() for start in range(offsets.size - span)])
    first = int(np.argmax(windows))
    centre = first + span // 2
    height = float(windows[first])

    # edges where the height crosses twice the threshold error, either side of the centre
    level = 2 * threshold_error
    if heights[centre] <= level:
        return {"height": height, "width": 0.0, "phase": float(offsets[centre] + (span % 2) * step[0] / 2)}
    edges = []
    for direction in (-1, 1):
        index = centre
        while heights[index + direction] > level:
            index += direction
            if not 0 < index < offsets.size - 1:
                raise MeasureError("the eye stays open to the end of the phases measured")
        outer = index + direction
        fraction = (heights[index] - level) / (heights[index] - heights[outer])
        edges.append(offsets[index] + direction * fraction * step[0])
    return {"height": height, "width": max(0.0, float(edges[1] - edges[0] - aperture)),
            "phase": float(offsets[centre] + (span % 2) * step[0] / 2)}


def write_results(corner, path, timing):
    data = measure.read_wrdata(path, ["v(far_v)"])
    t, v = data["time"], data["v(far_v)"]
    bits = timing["bits"]
    # Levels from an even grid, because ngspice's own timepoints crowd at the edges. The grid starts near the end
    # of the marker's zeros, whose settled low would otherwise be the 2 % level and move the threshold.
    even = np.arange(timing["first_edge"] + WRITE_LEVELS_FROM, t[-1], 1e-12)
    low, high = np.percentile(measure.sample(t, v, even), [2, 98])
    threshold = (low + high) / 2

    # the marker's first rise locates bit 0 at the DRAM pad; training then centres the phase within one UI
    rise_bit = WRITE_MARKER.index(1)
    ones = WRITE_MARKER[rise_bit:].index(0)
    marker = [rise for rise in measure.crossings(t, v, threshold, "rise")
              if rise > timing["first_edge"] and rise + ones * UI < t[-1]
              and np.all(measure.sample(t, v, rise + (np.arange(ones) + 0.5) * UI) > threshold)]
    if not marker:
        raise DeckError(f"write{timing['part']}: no marker at the DRAM pad")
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
        raise DeckError(f"write{timing['part']}: the record ends before the last bit")

    # the stated DRAM receiver, on a finer grid of phases over the whole UI
    offsets = np.arange(0.0, UI, RECEIVER_PHASE_STEP)
    if origin + payload[-1] * UI + offsets[-1] > t[-1]:
        raise DeckError(f"write{timing['part']}: the record ends before the last bit")
    heights = [measure.conditioned_height(measure.sample(t, v, origin + payload * UI + offset), bits[payload],
                                          bits[payload - 1], (threshold, threshold), np.zeros(len(payload)))
               for offset in offsets]
    receiver = receiver_eye(offsets, heights, RECEIVER_APERTURE, RECEIVER_THRESHOLD_ERROR)

    times = origin + payload * UI + best[1]
    received = (measure.sample(t, v, times) > threshold).astype(np.int8)
    errors, count = measure.compare_bits(bits[payload], received, 0)
    start, stop = timing["first_edge"] + len(WRITE_MARKER) * UI, timing["first_edge"] + len(bits) * UI

    def joules(source, volts, share=1.0):
        return share * measure.energy(t, volts, -data[f"i({source})"], start, stop)

    clocks = sum(joules(f"b{name}", corner.vdd) for name in ("ck0", "ck90", "ck180", "ck270"))
    own = (joules("vser", corner.vdd) + joules("vpost", corner.vdd) + joules("vtx", corner.vdd)
           + joules("vqtx", corner.vddq) + clocks + joules("vwck", corner.vdd, 1 / LANES_PER_BYTE)
           + joules("vqwck", corner.vddq, 1 / LANES_PER_BYTE))
    return {"errors": errors + (len(payload) - count), "bits": len(payload), "own_j": own, "height": best[0],
            "receiver_height": receiver["height"], "receiver_width": receiver["width"] / UI}
NAMED_LANE = 0


# MAIN

def channel_flight(grid, response):
    """Time for the pulse response to reach half its peak, taken as the channel's flight time."""
    return float(grid[np.argmax(response > response.max() / 2)])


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
        raise DeckError("the channel generator wrote no netlist")

    # tables, and training by the RTL (the model's own figures only as the model bench)
    tables, extras = measure_tables(corner, channel)
    figures = {**table_figures(tables), **extras["rx_static"]}
    if options.model:
        model, _ = model_bench.model_figures(corner, run, corner.folder / "tables.json")
        show({**figures, **model, "cpu_s": cpu_seconds()})
        return
    trained = model_bench.trained_codes(corner, corner.folder / "tables.json")
    figures.update({"train_us": trained["train_us"], "train_flags": model_bench.flagged_steps(trained),
                    "drv_pu_code": trained["drv_pu"], "drv_pd_code": trained["drv_pd"]})

    # read and write lanes side by side, on the named lane's trained codes
    read = trained_read(trained, NAMED_LANE)
    codes = {"pu": trained["drv_pu"], "pd": trained["drv_pd"], "dly": read["dly"], "rx": read["rx"]}
    pulse = extras["pulse"]
    flight = channel_flight(pulse[0], pulse[1][0])
    netlist = merged_netlist(corner)
    reset_stop = tables["timing"]["late_reset_max"] + RESET_MARGIN
    reads = [read_lane(corner, codes, read, channel, flight, extras["latency"], part, netlist,
                       reset_stop if part == COUNTED_DECK else 0.0)
             for part in range(READ_DECKS)]
    writes = [write_lane(corner, codes, channel, part, netlist) for part in range(WRITE_DECKS)]
    with ThreadPoolExecutor(READ_DECKS + WRITE_DECKS) as pool:
        read_jobs = [pool.submit(run, corner, f"read{part}", text) for part, (text, _) in enumerate(reads)]
        write_jobs = [pool.submit(run, corner, f"write{part}", text) for part, (text, _) in enumerate(writes)]
        read_paths = [job.result() for job in read_jobs]
        write_paths = [job.result() for job in write_jobs]
    result = combine_reads([read_results(corner, path, starts, read, read["first_data"], pulse, part)
                            for part, (path, (_, starts)) in enumerate(zip(read_paths, reads))])
    written = [write_results(corner, path, timing) for path, (_, timing) in zip(write_paths, writes)]
    counted = read_writes(corner, read_paths[COUNTED_DECK], reads[COUNTED_DECK][1][0], corner.folder / "tables.json",
                          reset_stop)
    counted.update({"fifo_writes_missing": counted["fifo_writes_logic"] - counted["fifo_writes"],
                    "fifo_writes_model_error": counted["fifo_writes_model"] - counted["fifo_writes"]})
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
        "write_rx_eye_mv": min(part["receiver_height"] for part in written) * 1e3,
        "write_rx_eye_ui": min(part["receiver_width"] for part in written),
        **counted,
        "cpu_s": cpu_seconds(),
    })
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except (DeckError, MeasureError, ModelError, LineError, MarginError, TableError, model_bench.ModelBenchError,
            subprocess.SubprocessError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
