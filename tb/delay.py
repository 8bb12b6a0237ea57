#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import dram  # noqa: E402
from tb import spice, tables  # noqa: E402
from tb import measure  # noqa: E402
from tb.measure import MeasureError  # noqa: E402

# DEVICE UNDER TEST
# The receiver's output rx_clk is the line's input. Both interpolator inputs are probed: they place the code
# changes and give the edge figure. The even mux carries the even taps and the odd mux the odd ones.
RECEIVER = "Xrx near_t near_c 0 {trim} gate rx_clk rx_raw vdd_strobe 0 rdqs_rx"
LINE = "Xdly rx_clk {code} ck ckb vdd_strobe 0 dly_line"
RECEIVER_OUTPUTS = ["rx_clk", "rx_raw"]  # the line's input and the raw output to the logic, for their wires
INTERPOLATOR = ("v(xdly.ramp_even)", "v(xdly.ramp_odd)")
PADS = ("v(near_t)", "v(near_c)")

UI = dram.UI
PERIOD = spice.PERIOD
CODES = 256
TAP_CODES = 8
TAPS = tuple(f"v(xdly.tap{index})" for index in range(CODES // TAP_CODES + 1))
DECK_CODES = 64
DECKS = CODES // DECK_CODES
OUTPUTS = ("v(ck)", "v(ckb)")

# TIMING
# Each code is measured on one rising DRAM edge and the falling edge before it, as they reach ck and ckb, and the
# next code follows CHANGE_AFTER after that rising edge has crossed the interpolator. At ss an edge that crosses
# 60 ps before a code change still moves by 3 ps at ck, and one that crosses 150 ps before it does not move.
# After a step within a tap the measured edges cross at least 320 ps after the change and are within 0.2 ps of
# their settled delay at every corner. After a step to the next tap (a code that is a multiple of 8) the first
# edges are out by up to 45 ps, and they settle within 0.1 ps after about 650 ps, or 950 ps when the step
# crosses into the next group of eight taps (a multiple of 64), so those codes are held longer. Codes held one
# and a half periods, on a falling and rising edge in turn, moved by up to 0.5 ps at tt (against two periods),
# whatever the change's place between the edges, so the hold is not shorter.
HOLD = 2  # strobe periods a code
TAP_HOLD = 3
GROUP_HOLD = 4
GROUP_CODES = 64
LEAD = 7  # DRAM rising edges before the measured one in the path deck, while the channel and receiver settle
STEP_LEAD = 3  # the same in the measurement decks, whose strobe is steady from the start
START = 0.2e-9
CHANGE_AFTER = 150e-12
CODE_EDGE = 20e-12
CODE_OHM = 1000
SETTLED = 0.5e-12  # the lead-in still leaves up to 0.2 ps at tt
QUARTER = PERIOD / 4  # how far an edge may lie from where it is expected
# Against a 1 ps run of the same deck, a 3 ps step moved each step between codes by at most 0.12 ps and the
# duty-cycle error by at most 0.6 ps (at ff, where it reads high). A 4 ps step doubled both.
MAX_STEP = 3e-12

# PATH DECK
# One deck holds code 0 on the whole strobe path: the DRAM's RDQS pair through the channel pair into our pads and
# ODT. It finds where the edges cross the interpolator and reach the outputs at code 0, the delay of each stage
# of the coarse chain, and the strobe at the pads, from which the measurement decks are placed and driven. The
# first pulses after the strobe starts can be narrow enough to vanish in the line (at ss they do), so the edges
# are counted back from the strobe's last one, once the line has emptied. The strobe keeps toggling for FOLLOW
# periods after the measured edge, because the last edges through the line arrive up to 1 ps late at tt. Code 0
# has the line's shortest delay (0.72 ns at ss with doubled wires), and DRAIN is three times that. Every later
# deck is sized from what this deck measures.
PATH_CODE = 0
FOLLOW = 5
DRAIN = 7 * PERIOD

# STROBE AT THE PADS
# The measurement decks drive the receiver with the strobe that the path deck found at the pads, one steady
# period of it as a sum of its harmonics (no breakpoints), behind the pad's source impedance: the DRAM's
# 40 ohm driver through the channel against our 40 ohm ODT. Each leg must stay within REPLICA_ERROR of the path
# deck's waveform over two periods.
HARMONICS = 12
SAMPLES = 512
REPLICA_OHM = 20.0
REPLICA_ERROR = 0.25e-3  # 0.2 ps at the receiver's crossing at most (2.6 mV/ps at tt); 12 harmonics leave 0.06 mV

ODT_TARGET_OHM = 40.0
EDGE_LEVELS = (0.2, 0.8)


class DelayError(RuntimeError):
    pass


# EDGES

def launch(edge, falling=False):
    """Time of the DRAM's rising strobe edge number edge, or of the falling edge half a period after it."""
    return START + edge * PERIOD + (UI if falling else 0.0)


class Train:
    """Mid-level crossings of one node. In the path deck the node must sit still before the strobe starts, and its
    first crossing answers the strobe's first, rising edge. The measurement decks' strobe runs from the start, so
    they take that sign from the path deck."""

    def __init__(self, name, t, v, level, still_until=START, answer_sign=None):
        self.name = name
        if still_until is not None:
            early = measure.crossings(t[t <= still_until], v[t <= still_until], level)
            if early.size:
                raise DelayError(f"{name} moves before the strobe starts")
        rises = measure.crossings(t, v, level, "rise")
        falls = measure.crossings(t, v, level, "fall")
        self.times = np.concatenate((rises, falls))
        self.signs = np.concatenate((np.ones(rises.size, int), -np.ones(falls.size, int)))
        order = np.argsort(self.times)
        self.times, self.signs = self.times[order], self.signs[order]
        if self.times.size == 0:
            raise DelayError(f"{name} never crosses mid-level")
        # the sign of the crossing that answers a rising DRAM edge
        self.answer_sign = int(self.signs[0]) if answer_sign is None else answer_sign

    def sign(self, falling):
        return -self.answer_sign if falling else self.answer_sign

    def counted_back(self, edge, falling, last_edge, stop):
        """The crossing that answers DRAM edge number edge, counted back from the strobe's last falling edge (number
        last_edge). The node must have settled at its idle level at least a period before the end of the run."""
        if self.times[-1] > stop - PERIOD or self.signs[-1] != self.sign(True):
            raise DelayError(f"{self.name} has not settled at its idle level by the end of the run")
        back = 2 * (last_edge - edge) + (0 if falling else 1)
        if not 0 <= back < self.times.size:
            raise DelayError(f"{self.name}: no crossing answers DRAM edge {edge}")
        spacing = np.diff(self.times[-1 - back:])
        if np.any(spacing < QUARTER) or np.any(spacing > PERIOD - QUARTER):
            raise DelayError(f"{self.name}: its last crossings are not evenly spaced")
        return float(self.times[-1 - back])

    def near(self, expected, falling, where, tolerance=QUARTER):
        """The only crossing of the answering sign within half a period of the expected time."""
        chosen = self.times[(self.signs == self.sign(falling)) & (np.abs(self.times - expected) < PERIOD / 2)]
        if chosen.size != 1:
            raise DelayError(f"{where}: {chosen.size} {self.name} edges within half a period of the expected one")
        if abs(chosen[0] - expected) > tolerance:
            raise DelayError(f"{where}: the {self.name} edge lies {(chosen[0] - expected) * 1e12:.0f} ps from the "
                             "expected one")
        return float(chosen[0])

    def next_after(self, at, where):
        """The first crossing after at, which must come within a quarter period."""
        later = self.times[self.times > at]
        if later.size == 0 or later[0] - at > QUARTER:
            raise DelayError(f"{where}: {self.name} does not cross within {QUARTER * 1e12:.0f} ps")
        return float(later[0]), int(self.signs[self.times > at][0])

    def last_before(self, at, where):
        """The last crossing before at, which must lie within half a period of it."""
        earlier = self.times[self.times < at]
        if earlier.size == 0 or at - earlier[-1] > UI:
            raise DelayError(f"{where}: {self.name} does not cross within {UI * 1e12:.0f} ps before")
        return float(earlier[-1]), int(self.signs[self.times < at][-1])


def transition_time(t, v, at, sign, low, high):
    """Time of the edge that crosses mid-level at `at` to go from low to high (sign +1) or back (-1)."""
    start, end = (low, high) if sign > 0 else (high, low)
    direction = "rise" if sign > 0 else "fall"
    before = measure.crossings(t, v, start, direction)
    after = measure.crossings(t, v, end, direction)
    before = before[(before <= at) & (before > at - QUARTER)]
    after = after[(after >= at) & (after < at + QUARTER)]
    if before.size == 0 or after.size == 0:
        raise DelayError(f"an interpolator edge at {at * 1e12:.1f} ps does not cross both 20 % and 80 %")
    return float(after[0] - before[-1])


# EXPECTED EDGES

class Expected:
    """Delays from a DRAM strobe edge to each probed node's answering crossing, against code, from the path deck:
    the delays at code 0 moved along the coarse chain. chain[falling][n] is the delay from tap 0 to tap n. Coarse
    step n takes taps n and n + 1, the even one through the even mux and the odd one through the odd mux, and the
    outputs are placed on the line between them by the code's weight."""

    def __init__(self, delays, chain, signs):
        self.delays = dict(delays)
        self.signs = dict(signs)  # the sign of each node's crossing that answers a rising DRAM edge
        self.chain = {falling: np.asarray(values, float) for falling, values in chain.items()}
        for values in self.chain.values():
            if values.size != len(TAPS):
                raise DelayError(f"the coarse chain has {values.size} taps, not {len(TAPS)}")

    def at(self, node, falling, code):
        tap, weight = divmod(code, TAP_CODES)
        shift = self.chain[falling]
        base = self.delays[(node, falling)]
        if node == INTERPOLATOR[0]:
            return float(base + shift[tap + tap % 2])
        if node == INTERPOLATOR[1]:
            return float(base + shift[tap + 1 - tap % 2] - shift[1])
        return float(base + shift[tap] + weight / TAP_CODES * (shift[tap + 1] - shift[tap]))

    def crossing(self, code, falling=False):
        """Where a DRAM edge passes the interpolator: the mean of its two inputs' crossings."""
        return float(np.mean([self.at(node, falling, code) for node in INTERPOLATOR]))

    def settled(self):
        """The output delays at the path deck's code, as a row of the measurement decks."""
        return {PATH_CODE: {(node, falling): float(self.delays[(node, falling)])
                            for node in OUTPUTS for falling in (False, True)}}

    def latest(self, code):
        return max(self.at(node, falling, code) for node in OUTPUTS for falling in (False, True))


# STROBE AT THE PADS

class Replica:
    """One period of a pad's waveform from start, as its mean and harmonics of the strobe frequency."""

    def __init__(self, t, v, start, harmonics=HARMONICS):
        if start < t[0] or start + 2 * PERIOD > t[-1]:
            raise DelayError("the path deck does not hold two strobe periods from the replica's start")
        grid = start + np.arange(SAMPLES) * PERIOD / SAMPLES
        spectrum = np.fft.rfft(np.interp(grid, t, v)) / SAMPLES
        order = np.arange(1, harmonics + 1)
        self.mean = float(spectrum[0].real)
        self.amplitudes = 2 * np.abs(spectrum[1:harmonics + 1])
        # a cosine from start is a sine from zero with a quarter turn more
        self.phases = np.degrees(np.angle(spectrum[1:harmonics + 1]) - 2 * np.pi * order * start / PERIOD
                                 + np.pi / 2) % 360
        window = (t >= start) & (t <= start + 2 * PERIOD)
        self.error = float(np.max(np.abs(self.value(t[window]) - v[window])))

    def value(self, t):
        t = np.asarray(t, float)
        order = np.arange(1, self.amplitudes.size + 1)
        angles = 2 * np.pi * np.outer(t, order) / PERIOD + np.radians(self.phases)
        return self.mean + np.sin(angles) @ self.amplitudes

    def text(self, leg, node):
        """Sine sources in series, one a harmonic, behind the pad's source impedance."""
        lines, previous = [], "0"
        for order, (amplitude, phase) in enumerate(zip(self.amplitudes, self.phases), start=1):
            mean = self.mean if order == 1 else 0.0
            lines.append(f"Vpad_{leg}{order} pad_{leg}{order} {previous} "
                         f"sin({mean:.9g} {amplitude:.9g} {order / PERIOD:.9g} 0 0 {phase:.9g})")
            previous = f"pad_{leg}{order}"
        return lines + [f"Rpad_{leg} {previous} {node} {REPLICA_OHM:g}"]


# DECKS

def code_sources(corner, codes, changes):
    """Eight code bits, each a PWL behind a resistor, with codes[k] set at changes[k - 1]."""
    lines = []
    for bit in range(8):
        levels = [corner.vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for level, t in zip(levels[1:], changes):
            if level != points[-1][1]:
                points += [(t, points[-1][1]), (t + CODE_EDGE, level)]
        if len(points) == 1:
            points.append((START, levels[0]))
        lines += [dram.pwl_text(points, f"Vcode{bit}", f"code{bit}_src"),
                  f"Rcode{bit} code{bit}_src code{bit} {CODE_OHM}"]
    return lines


def front(corner, odt):
    """The DRAM's RDQS pair through its channel pair into our pads and ODT, as the lane's strobe table has them,
    with the receiver at its reset trim."""
    lines = tables.strobe_front(corner, {"pd": odt})
    kept = [line for line in lines if not line.startswith("Xrx ")]
    if len(kept) != len(lines) - 1:
        raise DelayError("the lane's strobe front no longer holds exactly one receiver Xrx")
    return kept + [receiver()]


def receiver():
    return RECEIVER.format(trim=spice.tie(tables.RX_TRIM_ZERO, 5, "vdd_strobe"))


def loads(corner, kind):
    """The byte's clock pins on ck and ckb. The victim lane is either the capacitance of one lane's pins, or its
    four slicers and retimer as transistors with their data held."""
    if kind == "capacitance":
        pins = f"{{{tables.lane_clock_load():.4g}*cspread}}"
        return [f"Clane_ck ck 0 {pins}", f"Clane_ckb ckb 0 {pins}", *tables.other_lanes_load()]
    middle = corner.vddq / 4
    return [
        f"Vhold_pad pad_src 0 {middle:.6g}", "Rhold_pad pad_src pad 1k",
        f"Vhold_hi ref_hi_src 0 {middle + 0.03:.6g}", "Rhold_hi ref_hi_src ref_hi 1k",
        f"Vhold_lo ref_lo_src 0 {middle - 0.03:.6g}", "Rhold_lo ref_lo_src ref_lo 1k",
        *tables.slicers("pad", "ck", "ckb"),
        # both pairs forced to their high slicers, so that de and do hold still
        "Xmux e_hi e_lo o_hi o_lo vdd_lane vdd_lane de do vdd_lane 0 dfe_mux",
        "Xret de do ck ckb gate q3 q2 q1 q0 rck vdd_lane 0 retimer",
        *[f"Cq{n} q{n} 0 {{2f*cspread}}" for n in range(4)],
        "Crck rck 0 {5f*cspread}",
        spice.wires(["pad", "ref_hi", "ref_lo", "e_hi", "e_lo", "o_hi", "o_lo", "de", "do", "gate", "q0", "q1", "q2",
                    "q3", "rck"]),
        *tables.other_lanes_load(),
    ]


def line_and_loads(corner, codes, changes, load):
    return [
        f"Vgate gate 0 {corner.vdd:.6g}",
        *code_sources(corner, codes, changes),
        LINE.format(code=" ".join(f"code{bit}" for bit in reversed(range(8)))),
        *loads(corner, load),
        spice.wires(["near_t", "near_c", *RECEIVER_OUTPUTS, "ck", "ckb", *[f"code{bit}" for bit in range(8)]]),
    ]


def transient(corner, name, title, body, stop, vectors, includes=()):
    step = f"{MAX_STEP * 1e12:g}p"
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {path}" for path in includes],
        ".option rshunt=1e9 klu",
        *body,
        f".tran {step} {stop:.6g} 0 {step}",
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


def path_deck(corner, name, channel, code, stop, odt, load, cycles):
    """The whole strobe path holding one code, with the strobe toggling for the given number of cycles."""
    body = [
        *spice.supplies(corner, ["tie", "strobe", "lane"], ["io"]),
        dram.driver_text("dram_t", dram.strobe_pwl([(START, cycles)], corner.vddq), "far_t"),
        dram.driver_text("dram_c", dram.strobe_pwl([(START, cycles)], corner.vddq, invert=True), "far_c"),
        *front(corner, odt),
        *line_and_loads(corner, [code], [], load),
    ]
    return transient(corner, name, "strobe path at one delay code", body, stop,
                     OUTPUTS + INTERPOLATOR + PADS + TAPS, [channel])


def step_deck(corner, name, replicas, codes, changes, stop, load):
    """Receiver and line driven with the strobe at the pads, stepping through the given codes."""
    cycles = int(np.ceil((stop - START) / PERIOD)) + 1
    body = [
        *spice.supplies(corner, ["strobe", "lane"], []),
        *replicas[0].text("t", "near_t"),
        *replicas[1].text("c", "near_c"),
        # The DRAM's strobe corners on a node of their own, so that ngspice's steps fall on the DRAM edges as in
        # the path deck. On a free-running 3 ps grid the steps at the tap boundaries moved by up to 0.28 ps
        # against a 1 ps run, and the duty-cycle error by 0.3 ps.
        dram.pwl_text(dram.strobe_pwl([(START, cycles)], corner.vddq), "Vgrid", "grid"),
        "Rgrid grid 0 1k",
        receiver(),
        *line_and_loads(corner, codes, changes, load),
    ]
    return transient(corner, name, "strobe delay against code", body, stop, OUTPUTS + INTERPOLATOR)


def trains(corner, path, nodes=OUTPUTS + INTERPOLATOR, signs=None):
    """Each node's crossings; with the answering signs given, the node may move from the start."""
    data = measure.read_wrdata(path, nodes)
    t = data["time"]
    if signs is None:
        found = {node: Train(node, t, data[node], corner.vdd / 2) for node in nodes}
    else:
        found = {node: Train(node, t, data[node], corner.vdd / 2, None, signs[node]) for node in nodes}
    if found["v(ck)"].answer_sign != 1 or found["v(ckb)"].answer_sign != -1:
        raise DelayError(f"{path.name}: ck must rise and ckb fall on a rising DRAM strobe edge")
    return data, found


# ODT CODE

def odt_code(corner):
    """The ODT code nearest 40 ohm with the pad at VDDQ/2, which is what ZQ's pull-down code gives it."""
    steps = []
    for code in range(64):
        steps += [f"alter vcode{bit} dc = {corner.vdd * ((code >> bit) & 1):.6g}" for bit in range(6)]
        steps += ["op", "let current = i(vpad)", f"echo ODT {code} $&current"]
    body = "\n".join([
        spice.supply("odt", "vdd_odt", corner.vdd), spice.supply("tie", "vtie", corner.vdd),
        *[f"Vcode{bit} code{bit} 0 0" for bit in range(6)],
        f"Vpad pad 0 {corner.vddq / 2:.6g}",
        "Xodt pad vtie " + " ".join(f"code{bit}" for bit in reversed(range(6))) + " vdd_odt 0 odt",
    ])
    spice.run(corner, "odt_sweep", spice.control_deck(corner, "odt sweep", body, steps))
    rows = spice.echoed_rows(corner, "odt_sweep", "ODT", 1, range(64))
    ohms = np.array([corner.vddq / 2 / abs(rows[code][0]) for code in range(64)])
    return int(np.argmin(np.abs(ohms - ODT_TARGET_OHM))), ohms


# PATH DECK

def chain_delays(data, level, ramp):
    """Delay from tap 0 to every tap of the coarse chain, for the edge that crosses the even mux's ramp at `ramp`
    (code 0 selects tap 0). Every stage is non-inverting and shorter than a quarter period."""
    t = data["time"]
    taps = [Train(node, t, data[node], level, None) for node in TAPS]
    at, sign = taps[0].last_before(ramp, "tap 0 before the interpolator")
    times = [at]
    for index, train in enumerate(taps[1:], start=1):
        at, next_sign = train.next_after(at, f"tap {index}")
        if next_sign != sign:
            raise DelayError(f"tap {index} moves the other way from tap 0")
        times.append(at)
    return np.array(times) - times[0]


def calibration(corner, channel, odt, load):
    """Delays at code 0 on the whole strobe path, the coarse chain and the strobe at both pads."""
    last = LEAD + FOLLOW
    stop = launch(last, True) + DRAIN
    name = f"delay_code{PATH_CODE}"
    path = spice.run(corner, name, path_deck(corner, name, channel, PATH_CODE, stop, odt, load, last + 1))
    data, found = trains(corner, path)
    delays = {(node, falling): train.counted_back(LEAD, falling, last, stop) - launch(LEAD, falling)
              for node, train in found.items() for falling in (False, True)}
    chain = {}
    for falling in (False, True):
        ramp = launch(LEAD, falling) + delays[(INTERPOLATOR[0], falling)]
        chain[falling] = chain_delays(data, corner.vdd / 2, ramp)
    replicas = [Replica(data["time"], data[node], launch(LEAD)) for node in PADS]
    return Expected(delays, chain, {node: train.answer_sign for node, train in found.items()}), replicas


# MEASUREMENT DECKS

def hold(code):
    if code % GROUP_CODES == 0:
        return GROUP_HOLD
    return TAP_HOLD if code % TAP_CODES == 0 else HOLD


class Plan:
    """Codes of one deck, the rising DRAM edge on which each is measured (with the falling edge before it), the
    code changes and the end of the run."""

    def __init__(self, codes, expected, first=STEP_LEAD):
        self.codes = list(codes)
        self.edges = [first]
        for code in self.codes[1:]:
            self.edges.append(self.edges[-1] + hold(code))
        self.changes = [launch(edge) + expected.crossing(code) + CHANGE_AFTER
                        for code, edge in zip(self.codes[:-1], self.edges[:-1])]
        self.stop = launch(self.edges[-1]) + expected.latest(self.codes[-1]) + QUARTER


def deck_codes(part):
    """The deck's own codes and the first code of the next deck, measured after its step."""
    return list(range(part * DECK_CODES, min((part + 1) * DECK_CODES + 1, CODES)))


def measure_deck(corner, path, plan, expected):
    """Per code: the four output delays (ck and ckb answering a rising and a falling DRAM edge) and the
    interpolator inputs' 20-80 % edge times."""
    data, found = trains(corner, path, signs=expected.signs)
    t = data["time"]
    low, high = (corner.vdd * level for level in EDGE_LEVELS)
    rows = {}
    for code, edge in zip(plan.codes, plan.edges):
        where = f"{path.stem} code {code}"
        row = {}
        for falling, measured in ((False, edge), (True, edge - 1)):
            start = launch(measured, falling)
            for node in OUTPUTS:
                expected_at = start + expected.at(node, falling, code)
                row[(node, falling)] = found[node].near(expected_at, falling, where) - start
            for node in INTERPOLATOR:
                at = found[node].near(start + expected.at(node, falling, code), falling, where)
                row[(node, falling)] = transition_time(t, data[node], at, found[node].sign(falling), low, high)
        rows[code] = row
    return rows


def combine(parts, settled):
    """One row a code, from the first deck that measured it. The first code of each deck is also measured at the
    end of the deck before, after its step, and the path deck holds its code from the start. Every such pair must
    agree within SETTLED, which checks that the measured edges had settled after their step, and that the strobe
    at the pads drives the receiver as the whole path does."""
    rows, worst = {}, 0.0

    def compare(code, row, other):
        nonlocal worst
        difference = max(abs(row[key] - other[key]) for key in other if key[0] in OUTPUTS)
        worst = max(worst, difference)
        if difference > SETTLED:
            raise DelayError(f"code {code}: two measurements disagree by {difference * 1e12:.2f} ps")

    for part in parts:
        for code, row in part.items():
            if code in rows:
                compare(code, rows[code], row)
            else:
                rows[code] = row
    if sorted(rows) != list(range(CODES)):
        raise DelayError(f"{len(rows)} of {CODES} codes measured")
    for code, row in settled.items():
        compare(code, rows[code], row)
    return rows, worst


# FIGURES

def figures(rows):
    """Step, range, duty-cycle error, skew and interpolator edge over every code.

    dcd: at each code, the time from a ck rising edge to the next ckb rising edge, less half a strobe period. At a
    settled code that is the ckb delay from a falling DRAM edge less the ck delay from a rising one.
    skew: ck rising against ckb falling (both answering a rising DRAM edge), and ck falling against ckb rising.
    """
    codes = sorted(rows)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise DelayError("the figures need every code from 0 up")

    def column(node, falling):
        return np.array([rows[code][(node, falling)] for code in codes])

    rising, falling = column("v(ck)", False), column("v(ck)", True)
    steps = np.concatenate((np.diff(rising), np.diff(falling)))
    span = min(rising[-1] - rising[0], falling[-1] - falling[0])
    dcd = np.abs(column("v(ckb)", True) - rising)
    skew = np.maximum(np.abs(rising - column("v(ckb)", False)), np.abs(falling - column("v(ckb)", True)))
    edge = min(column(node, polarity).min() for node in INTERPOLATOR for polarity in (False, True))
    taps = codes[-1] / TAP_CODES
    return {
        "step_ps": steps.max() * 1e12,
        "min_step_ps": steps.min() * 1e12,
        "range_ps": span * 1e12,
        "dcd_ps": dcd.max() * 1e12,
        "skew_ps": skew.max() * 1e12,
        "edge_ps": edge * 1e12,
        "edge_taps": edge / (span / taps),
    }, rising, falling


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Strobe delay of every code at the corner that signoff sets.")
    parser.add_argument("--workers", type=int, default=8, help="decks run at once")
    parser.add_argument("--loads", choices=("capacitance", "transistor"), default="capacitance",
                        help="the victim lane's clock pins")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    corner = spice.Corner()
    subprocess.run([sys.executable, str(ROOT / "tb" / "channel.py"), "--out-dir", str(corner.folder)],
                   check=True, stdout=subprocess.DEVNULL)
    channel = corner.folder / "channel_10db.sp"
    if not channel.is_file():
        raise DelayError("the channel generator wrote no netlist")

    odt, _ = odt_code(corner)
    # Every deck below solves each run of identical units as one (merged_units in tb/spice.py), as the lane's read
    # decks do: the line's paired mux units and ramp buffers, the receiver's input pairs and the ODT's legs.
    corner.netlist = spice.merged_netlist(corner)
    expected, replicas = calibration(corner, channel, odt, options.loads)
    worst_replica = max(replica.error for replica in replicas)
    if worst_replica > REPLICA_ERROR:
        raise DelayError(f"the strobe's harmonics miss the pads' waveform by {worst_replica * 1e3:.2f} mV")

    plans = [Plan(deck_codes(part), expected) for part in range(DECKS)]
    texts = [step_deck(corner, f"delay{part}", replicas, plan.codes, plan.changes, plan.stop, options.loads)
             for part, plan in enumerate(plans)]
    with ThreadPoolExecutor(options.workers) as pool:
        paths = list(pool.map(lambda part: spice.run(corner, f"delay{part}", texts[part]), range(DECKS)))
    parts = [measure_deck(corner, path, plan, expected) for path, plan in zip(paths, plans)]
    rows, settle = combine(parts, expected.settled())
    result, rising, falling = figures(rows)

    (corner.folder / "delay.json").write_text(json.dumps({
        "corner": corner.name, "codes": list(range(CODES)), "rising": rising.tolist(), "falling": falling.tolist(),
        "unit": "s", "from": "DRAM strobe edge", "to": "ck at the slicers"}, allow_nan=False))
    spice.show({**result, "settle_ps": settle * 1e12, "replica_mv": worst_replica * 1e3, "odt_code": odt,
                "cpu_s": spice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (DelayError, spice.DeckError, MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)
