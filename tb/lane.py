#!/usr/bin/env python3
"""The lane bench: block decks for the codes, then the read and write lanes on transistors, side by side."""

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

from tb import dram  # noqa: E402
from tb import measure  # noqa: E402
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

def deck(corner, name, title, body, stop, vectors, channel=None, step="1p"):
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    if channel:
        includes.append(f".include {channel}")
    return "\n".join([
        title,
        *includes,
        ".option interp rshunt=1e9",
        body,
        f".tran {step} {stop:.4g}",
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
    return corner.folder / f"{name}.dat"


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


def slicers(inp, ck, ckb, cal="0"):
    trim = tie(SLICER_TRIM_ZERO, 6, "vdd_lane")
    return [
        f"Xeh {inp} ref_hi {ck} {trim} {cal} e_hi e_hib vdd_lane 0 slicer",
        f"Xel {inp} ref_lo {ck} {trim} {cal} e_lo e_lob vdd_lane 0 slicer",
        f"Xoh {inp} ref_hi {ckb} {trim} {cal} o_hi o_hib vdd_lane 0 slicer",
        f"Xol {inp} ref_lo {ckb} {trim} {cal} o_lo o_lob vdd_lane 0 slicer",
    ]


def supplies(corner, names_core, names_io):
    return [supply(name, f"vdd_{name}" if name != "tie" else "vtie", corner.vdd) for name in names_core] + [
        supply(f"q{name}", f"vddq_{name}", corner.vddq) for name in names_io]


# PULSE RESPONSE

PULSE_WINDOW = 4e-9


def pulse_response(corner, codes, channel):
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
        "Xchan near_a1 near_v near_a2 far_a1 far_v far_a2 chan10_3",
        *dq_front(corner, codes, "near_v", "v", True),
        *dq_front(corner, codes, "near_a1", "a1", False),
        *dq_front(corner, codes, "near_a2", "a2", False),
        *slicers("near_v", "0", "0"),
        "Vrefh ref_hi 0 0.125",
        "Vrefl ref_lo 0 0.125",
        wires(["near_v", "near_a1", "near_a2"]),
    ])
    data = measure.read_wrdata(
        run(corner, "pulse", deck(corner, "pulse", "pulse response", body, stop, ["v(near_v)"], channel)),
        ["v(near_v)"])
    t, v = data["time"], data["v(near_v)"]
    grid = np.arange(0, PULSE_WINDOW, 0.5e-12)
    base = measure.sample(t, v, [0.45e-9])[0]
    responses = [measure.sample(t, v, start + grid) - base for start in starts]
    high = measure.sample(t, v, [stop - 0.2e-9])[0] - base
    return grid, responses, high, base


# SUPERPOSITION EYE

def cursor_wave(grid, response, bits, phase):
    """Pad voltage sampled phase after each bit's launch, by superposing the pulse response's cursors."""
    before = int(phase // UI)
    index = np.arange(-before, int((grid[-1] - phase) // UI) + 1)
    cursors = np.interp(phase + index * UI, grid, response)
    return np.convolve(bits, cursors)[before:before + len(bits)]


def pattern_bits():
    count = READ_DECKS * BURSTS * BURST_BITS
    victim = dram.prbs(7, count, seed=0x5A)
    aggressors = [dram.prbs(15, count, seed=seed) for seed in (0x1D2B, 0x3A41)]
    return victim, aggressors


WARM_UP_BITS = 12


def model_height(grid, responses, base, victim, aggressors, phase, thresholds):
    """Conditioned eye height of the victim by superposition, sampled at phase after each bit's launch."""
    v = base + cursor_wave(grid, responses[0], victim, phase)
    for response, bits in zip(responses[1:], aggressors):
        v += cursor_wave(grid, response, bits, phase)
    keep = slice(WARM_UP_BITS, None)
    return measure.conditioned_height(v[keep], victim[keep], np.roll(victim, 1)[keep], thresholds,
                                      np.arange(len(victim))[keep] % 2)


def superpose_at(grid, response, bits, launch, times):
    """Pad voltage at arbitrary times for bits launched every UI from launch."""
    delay = np.asarray(times)[:, None] - (launch + np.arange(len(bits)) * UI)[None, :]
    inside = (delay >= 0) & (delay <= grid[-1])
    shifted = np.where(inside, np.interp(np.clip(delay, 0, grid[-1]), grid, response), 0.0)
    return shifted @ np.asarray(bits, dtype=float)


def vref_volts(corner, code):
    return corner.vddq * (0.1 + 0.4 * code / (VREF_CODES - 1))


def vref_code(corner, volts):
    return int(np.clip(np.rint((volts / corner.vddq - 0.1) / 0.4 * (VREF_CODES - 1)), 0, VREF_CODES - 1))


def choose_read_codes(corner, grid, responses, high, base):
    victim, aggressors = pattern_bits()
    centre = vref_code(corner, base + high / 2)
    step = vref_volts(corner, 1) - vref_volts(corner, 0)

    # sampling phase: best height with the ideal one-tap thresholds
    phases = np.arange(0, PULSE_WINDOW - 2 * UI, 1e-12)
    peak = phases[np.argmax(np.interp(phases, grid, responses[0]))]
    candidates = phases[(phases > peak - UI) & (phases < peak + UI)]
    heights = []
    for phase in candidates:
        h1 = np.interp(phase + UI, grid, responses[0])
        level = base + high / 2
        heights.append(model_height(grid, responses, base, victim, aggressors, phase,
                                    (level - h1 / 2, level + h1 / 2)))
    heights = np.array(heights)
    open_phases = candidates[heights > 0.5 * heights.max()]
    phase = float(open_phases.mean()) if heights.max() > 0 else float(candidates[np.argmax(heights)])
    h1 = np.interp(phase + UI, grid, responses[0])

    # tap scale and sweep
    def passes(k, tap):
        for shift in (-VREF_GUARD_CODES, 0, VREF_GUARD_CODES):
            low = vref_volts(corner, centre + shift - k * (tap - TAP_ZERO))
            top = vref_volts(corner, centre + shift + k * (tap - TAP_ZERO))
            if model_height(grid, responses, base, victim, aggressors, phase, (low, top)) <= 0:
                return False
        return True

    chosen = None
    for k in range(1, 7):
        passing = [tap for tap in TAP_SETTINGS if passes(k, tap)]
        if passing and passing[0] > 0 and passing[-1] < 7 and passing == list(range(passing[0], passing[-1] + 1)):
            chosen = (k, passing)
            break
    if chosen is None:
        k = max(1, int(round(h1 / 2 / step / 2.5)))
        chosen = (k, [tap for tap in TAP_SETTINGS if passes(k, tap)])
    k, passing = chosen
    if not passing:
        raise LaneError("no tap setting passes on the pulse response")
    tap = int(round((passing[0] + passing[-1]) / 2))
    return {"vref": centre, "k": k, "tap": tap, "tap_low": passing[0], "tap_high": passing[-1],
            "hi": centre + k * (tap - TAP_ZERO), "lo": centre - k * (tap - TAP_ZERO), "phase": phase, "h1": h1,
            "victim": victim, "aggressors": aggressors}


# STROBE PATH

STROBE_CODES = list(range(0, 256, 32)) + [255]
STROBE_HOLD_CYCLES = 5
STROBE_START = 1e-9


def strobe_front(corner, codes):
    """DRAM RDQS pair through two single lines into our pads, ODT and receiver."""
    return [
        "Xrt_pad near_t vddq_io 0 pad",
        "Xrc_pad near_c vddq_io 0 pad",
        f"Xrt_odt near_t vtie {tie(codes['pd'], 6)} vdd_strobe 0 odt",
        f"Xrc_odt near_c vtie {tie(codes['pd'], 6)} vdd_strobe 0 odt",
        "Xchan_t near_t far_t chan10_1",
        "Xchan_c near_c far_c chan10_1",
        f"Cdram_t far_t 0 {dram.PAD_F:.4g}",
        f"Cdram_c far_c 0 {dram.PAD_F:.4g}",
        f"Xrx near_t near_c 0 {tie(RX_TRIM_ZERO, 5, 'vdd_strobe')} gate rx_clk vdd_strobe 0 rdqs_rx",
    ]


def lane_clock_load():
    return 2 * SLICER_CK_F + RETIMER_CK_F


def other_lanes_load():
    farads = (LANES_PER_BYTE - 1) * lane_clock_load()
    return [f"Clanes_ck ck 0 {{{farads:.4g}*cspread}}", f"Clanes_ckb ckb 0 {{{farads:.4g}*cspread}}"]


def strobe_table(corner, codes, channel, table_codes, name):
    """Delay from the DRAM's strobe edges to ck at the slicers, for the given delay codes."""
    hold = STROBE_HOLD_CYCLES * PERIOD
    cycles = STROBE_HOLD_CYCLES * len(table_codes) + 1
    stop = STROBE_START + cycles * PERIOD
    code_sources = []
    for bit in range(8):
        points = [(0.0, corner.vdd * ((table_codes[0] >> bit) & 1))]
        for index, code in enumerate(table_codes[1:], start=1):
            level = corner.vdd * ((code >> bit) & 1)
            t = STROBE_START + index * hold + 0.25 * PERIOD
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
    data = measure.read_wrdata(
        run(corner, name, deck(corner, name, "strobe delay table", body, stop, ["v(ck)", "v(ckb)"], channel)),
        ["v(ck)"])
    t, ck = data["time"], data["v(ck)"]
    rises = measure.crossings(t, ck, corner.vdd / 2, "rise")
    falls = measure.crossings(t, ck, corner.vdd / 2, "fall")
    rising, falling = [], []
    for index in range(len(table_codes)):
        # the last whole cycle of each hold, so that the line has flushed the previous code
        launch = STROBE_START + ((index + 1) * STROBE_HOLD_CYCLES - 1) * PERIOD
        for edges, launch_edge, table in ((rises, launch, rising), (falls, launch + UI, falling)):
            later = edges[edges > launch_edge]
            if later.size == 0:
                raise LaneError(f"{name}: ck stopped")
            table.append((later[0] - launch_edge) % PERIOD)
    rising = np.unwrap(np.array(rising) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    falling = np.unwrap(np.array(falling) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    started = rises[rises > STROBE_START]
    if started.size == 0:
        raise LaneError(f"{name}: no strobe edge reached the slicers")
    rising += np.rint((started[0] - STROBE_START - rising[0]) / PERIOD) * PERIOD
    falling += np.rint((rising - falling)[0] / PERIOD) * PERIOD
    return rising, falling


def choose_strobe_code(rising, falling, phase):
    """Delay code that puts the strobe at the sampling phase plus a whole number of UI (the bit slip)."""
    delay = (rising + falling) / 2
    if np.any(np.diff(delay) < 0):
        raise LaneError("strobe delay table is not monotonic")
    axis = np.array(STROBE_CODES)
    for slip in range(0, 2 * GATED_PREAMBLE_CYCLES + 1):
        target = phase + slip * UI
        if delay[1] <= target <= delay[-2]:
            return int(np.rint(np.interp(target, delay, axis))), slip
    raise LaneError(f"no delay code reaches the sampling phase {phase * 1e12:.1f} ps plus a whole UI")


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
    """Four PWL bits of a serialiser, cycle c carrying slots 4c..4c+3, changing 30 ps after ck0 rises."""
    lines = []
    cycles = (len(slots) + 3) // 4
    for bit in range(4):
        points = [(0.0, 0.0)]
        for cycle in range(cycles):
            index = 4 * cycle + bit
            level = corner.vdd * (slots[index] if index < len(slots) else 0)
            t = first_edge + cycle * 4 * UI + 30e-12
            points += [(t, points[-1][1]), (t + 20e-12, level)]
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
        lines["v"].append((data_start, burst_bits(victim, part, burst)))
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
        *slicers("near_v", "ck", "ckb"),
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
    return deck(corner, f"read{part}", "read lane", body, stop, vectors, channel), starts


def read_results(corner, path, starts, read, slip, pulse, part):
    """Bits, eye samples, model samples and energy of one read deck."""
    data = measure.read_wrdata(path, ["v(near_v)", "v(ck)", "v(rck)", "v(q0)", "v(gate)"])
    t = data["time"]
    offset = 2 * GATED_PREAMBLE_CYCLES - slip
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
        result["model"].append(base + sum(superpose_at(grid, response, line, launch, chosen)
                                          for response, line in zip(responses, lines)))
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
        "Xwck_tpad wck_t vddq_io 0 pad", "Xwck_cpad wck_c vddq_io 0 pad",
        "Xchan_wt wck_t far_wt chan10_1", "Xchan_wc wck_c far_wc chan10_1",
        dram.receiver_text("dram_wt", "far_wt"), dram.receiver_text("dram_wc", "far_wc"),
        wires(["din", "near_v", "d0", "d1", "d2", "d3", "ck0", "ck90", "ck180", "ck270", "wck", "wckb", "wck_t",
               "wck_c"]),
    ])
    vectors = ["v(far_v)", "v(far_wt)", "v(far_wc)", "i(vser)", "i(vtx)", "i(vqtx)", "i(vwck)", "i(vqwck)",
               "i(vck0)", "i(vck90)", "i(vck180)", "i(vck270)"]
    timing = {"first_edge": first_edge, "bits": bits, "part": part}
    return deck(corner, f"write{part}", "write lane", body, stop, vectors, channel), timing


def write_results(corner, path, timing):
    data = measure.read_wrdata(path, ["v(far_v)"])
    t, v = data["time"], data["v(far_v)"]
    bits = timing["bits"]
    settled = t > timing["first_edge"] + 2e-9
    low, high = np.percentile(v[settled], [2, 98])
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


# MAIN

def channel_flight(grid, response):
    """Time for the pulse response to reach half its peak, taken as the channel's flight time."""
    return float(grid[np.argmax(response > response.max() / 2)])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = Corner()
    subprocess.run([sys.executable, str(ROOT / "tb" / "channel.py"), "--out-dir", str(corner.folder)],
                   check=True, stdout=subprocess.DEVNULL)
    channel = corner.folder / "channel_10db.sp"
    if not channel.is_file():
        raise LaneError("the channel generator wrote no netlist")

    # block decks for the codes
    pull_up, pull_down = leg_sweep(corner)
    codes = {"pu": nearest_code(pull_up), "pd": nearest_code(pull_down)}
    with ThreadPoolExecutor(3) as pool:
        latency_job = pool.submit(serialiser_latency, corner)
        pulse_job = pool.submit(pulse_response, corner, codes, channel)
        strobe_job = pool.submit(strobe_table, corner, codes, channel, STROBE_CODES, "strobe")
        pulse = pulse_job.result()
        rising, falling = strobe_job.result()
        latency = latency_job.result()
    read = choose_read_codes(corner, *pulse)
    codes["dly"], slip = choose_strobe_code(rising, falling, read["phase"])
    flight = channel_flight(pulse[0], pulse[1][0])

    # read and write lanes side by side
    reads = [read_lane(corner, codes, read, channel, flight, latency, part) for part in range(READ_DECKS)]
    writes = [write_lane(corner, codes, channel, part) for part in range(WRITE_DECKS)]
    with ThreadPoolExecutor(READ_DECKS + WRITE_DECKS) as pool:
        read_jobs = [pool.submit(run, corner, f"read{part}", text) for part, (text, _) in enumerate(reads)]
        write_jobs = [pool.submit(run, corner, f"write{part}", text) for part, (text, _) in enumerate(writes)]
        read_paths = [job.result() for job in read_jobs]
        write_paths = [job.result() for job in write_jobs]
    result = combine_reads([read_results(corner, path, starts, read, slip, pulse, part)
                            for part, (path, (_, starts)) in enumerate(zip(read_paths, reads))])
    written = [write_results(corner, path, timing) for path, (_, timing) in zip(write_paths, writes)]
    write_bits = sum(part["bits"] for part in written)
    agreement = abs(result["model"] - result["height"]) / abs(result["height"]) * 100

    figures = {
        "pu_code": codes["pu"], "pd_code": codes["pd"],
        "leg_pu_ohm": pull_up[codes["pu"]], "leg_pd_ohm": pull_down[codes["pd"]],
        "vref_code": read["vref"], "tap_k": read["k"], "tap": read["tap"],
        "tap_low": read["tap_low"], "tap_high": read["tap_high"],
        "hi_code": read["hi"], "lo_code": read["lo"], "dly_code": codes["dly"], "bit_slip": slip,
        "h1_mv": read["h1"] * 1e3, "phase_ps": read["phase"] * 1e12,
        "gate_latency_ps": latency * 1e12, "strobe_min_ps": rising[0] * 1e12, "strobe_max_ps": rising[-1] * 1e12,
        "errors": result["errors"], "bits": result["bits"],
        "eye_mv": result["height"] * 1e3, "eye_ui": result["width"],
        "model_eye_mv": result["model"] * 1e3, "agreement_pct": agreement,
        "read_pj": result["read_pj"], "dram_odt_pj": result["dram_pj"],
        "write_pj": sum(part["own_j"] for part in written) / write_bits * 1e12,
        "write_errors": sum(part["errors"] for part in written), "write_bits": write_bits,
        "write_eye_mv": min(part["height"] for part in written) * 1e3,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
