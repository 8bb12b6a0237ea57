import dataclasses
import math

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

UI_PS = 156.25
TX_PS = 625.0
CORE_PS = 2500.0
RL_PS = 20000.0
LANES = 16
BYTES = 2
LANES_PER_BYTE = 8
PREAMBLE_CYCLES = 4
BURST_BITS = 64
POSTAMBLE_CYCLES = 2
READ_EDGES = 2 * (PREAMBLE_CYCLES + BURST_BITS // 2 + POSTAMBLE_CYCLES)
TOGGLE_CHUNK_EDGES = 16
RETIMER_PS = 40.0           # ck edge at the retimer to rck at the FIFO
RCK_RISE_EDGE = 5           # edge of the window, after a nibble's first decision, that raises rck with it
RCK_FALL_EDGE = 7           # edge that lowers rck and writes the FIFO
RX_STATIC_SETTLE_PS = 3.5 * CORE_PS
SEQUENCE_GAP_PS = 4000.0    # the logic's own rule between a gate close and the next open

CMD_NONE, CMD_READ, CMD_TOGGLE_ON, CMD_TOGGLE_OFF = range(4)
DFE_GROUP = 4               # the sequencer's step group from the DFE sweep to the end of its pick
FLIPPED_DECISION = 40       # checked at every bit slip from 0 to 12
PRBS_TAPS = {7: (7, 6), 15: (15, 14)}


class AdapterError(RuntimeError):
    pass


# PRBS

def prbs7_seed(lane):
    return lane + 1


def prbs15_seed(lane):
    return (0x1D2B + 0x0101 * lane) & 0x7FFF or 1


def prbs_bits(order, state, count):
    """Bits and the state after them, as the DRAM bench sends them."""
    first, second = PRBS_TAPS[order]
    mask = (1 << order) - 1
    if not 0 < state <= mask:
        raise AdapterError(f"PRBS-{order} state {state} is not a non-zero state")
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
    return bits, state


# GATE RECONSTRUCTION

def gate_changes(level, word, launch_ps, latency_ps, ui_ps=UI_PS):
    """Level changes at the strobe receiver from one gate word launched on a clk_tx edge.

    Bit i of the word covers the UI that starts at launch + latency + i UI. Returns the changes as
    (time, level) and the level after the word.
    """
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 16:
        raise AdapterError(f"gate word {word!r} is not four bits")
    if level not in (0, 1):
        raise AdapterError(f"gate level {level!r} is not 0 or 1")
    changes = []
    for bit in range(4):
        new = (word >> bit) & 1
        if new != level:
            changes.append((launch_ps + latency_ps + bit * ui_ps, new))
            level = new
    return changes, level


def smallest_gap(windows):
    """The shortest time from a close to the next open, over windows given in any order."""
    ordered = sorted(windows)
    gaps = [later[0] - earlier[1] for earlier, later in zip(ordered, ordered[1:])]
    if any(gap < 0 for gap in gaps):
        raise AdapterError("gate windows overlap")
    return min(gaps) if gaps else math.inf


# NIBBLES

def check_decisions(decisions, lanes):
    """Per-lane decision lists of equal length made of 0 and 1."""
    if set(decisions) != set(lanes):
        raise AdapterError(f"decisions for lanes {sorted(decisions)}, expected {sorted(lanes)}")
    lengths = {len(decisions[lane]) for lane in lanes}
    if len(lengths) != 1:
        raise AdapterError(f"lanes have {sorted(lengths)} decisions, not one count")
    checked = {}
    for lane in lanes:
        bits = []
        for bit in decisions[lane]:
            if isinstance(bit, bool) or int(bit) != bit or int(bit) not in (0, 1):
                raise AdapterError(f"lane {lane}: decision {bit!r} is not 0 or 1")
            bits.append(int(bit))
        checked[lane] = bits
    return checked


def pack_nibble(bits):
    """Four decisions into a nibble, the first decision in bit 0."""
    if len(bits) != 4:
        raise AdapterError(f"{len(bits)} decisions for a nibble")
    return sum(bit << index for index, bit in enumerate(bits))


def byte_field(nibbles, byte):
    """rx_nib bits of one byte: lane l's nibble in bits [4l +: 4]."""
    value = 0
    for lane, nibble in nibbles.items():
        if lane // LANES_PER_BYTE != byte:
            raise AdapterError(f"lane {lane} is not in byte {byte}")
        if not 0 <= nibble < 16:
            raise AdapterError(f"lane {lane}: nibble {nibble} is not four bits")
        value |= nibble << (4 * lane)
    return value


def byte_mask(byte):
    return ((1 << (4 * LANES_PER_BYTE)) - 1) << (4 * LANES_PER_BYTE * byte)


# EXPECTED CODES

def nearest_code(ohms, target):
    """Code whose resistance is nearest the target; the lower code on a tie."""
    if len(ohms) == 0:
        raise AdapterError("empty resistance table")
    errors = [abs(float(ohm) - target) for ohm in ohms]
    return errors.index(min(errors))


def passing_range(errors):
    """Lowest and highest setting of the longest run of error-free settings (None when none passes)."""
    best = None
    start = None
    for index, count in enumerate(list(errors) + [1]):
        if count < 0:
            raise AdapterError(f"negative error count {count}")
        if count == 0 and start is None:
            start = index
        elif count != 0 and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return best


# STROBE TIMING

def edge_count(start_ps, stop_ps):
    """Strobe edges of a toggle from start until a stop at a whole cycle."""
    if stop_ps is None:
        return None
    cycles = max(0, math.floor((stop_ps - start_ps) / (2 * UI_PS)))
    return 2 * cycles


def first_edge(burst_start_ps, flight_ps, gate_open_ps, edges, lost_pulses=0):
    """Index of the first rising strobe edge that reaches the receiver at or after the gate opens and goes on to
    ck, past the burst's lost pulses.

    The gate opens only while the strobe is low, so a window starts on a rising edge.
    """
    index = max(2 * lost_pulses, math.ceil((gate_open_ps - burst_start_ps - flight_ps) / UI_PS - 1e-9))
    index += index % 2
    if edges is not None and index >= edges:
        return None
    return index


@dataclasses.dataclass
class Burst:
    kind: str                  # read7, read15 or toggle
    start_ps: float            # first strobe cycle at the DRAM pins
    edges: int | None          # None while a toggle runs
    states: list               # PRBS state per lane at the first data bit

    def stream(self):
        if self.kind == "toggle":
            return {"kind": "toggle"} if self.edges is None else {"kind": "toggle", "cycles": self.edges // 2}
        return {"kind": self.kind, "state": dict(enumerate(self.states))}

    def last_edge_ps(self, flight_ps):
        if self.edges is None:
            return math.inf
        return self.start_ps + flight_ps + (self.edges - 1) * UI_PS


@dataclasses.dataclass
class Window:
    byte: int
    open_ps: float
    close_ps: float | None = None
    gap_ps: float = math.inf    # from the previous close of the byte's gate
    nibbles: int = 0


# ADAPTER

class Adapter:
    """The analog slice and the DRAM bench around dq_ctrl, answered from model.phy.Phy."""

    def __init__(self, dut, phy, tables, strobe_dead=False, tap_faults=None):
        self.dut = dut
        self.phy = phy
        self.strobe_dead = strobe_dead
        # Test fixture for the DFE sweep only: {lane: {tap: action}}, where the action is "invert" (every decision of
        # the read inverted), "flip_once" (one checked decision of the tap's first read inverted) or another tap,
        # whose thresholds answer the read in its place.
        self.tap_faults = tap_faults or {}
        self.flipped = set()
        self.latency_ps = tables.timing.gate_latency * 1e12
        self.flight_ps = tables.timing.flight * 1e12
        self.late_reset_ps = tables.timing.late_reset_max * 1e12
        self.lost_pulses = tables.timing.lost_pulses

        self.bursts = []
        self.toggle = None
        self.prbs15 = [prbs15_seed(lane) for lane in range(LANES)]
        self.gate_word = [0] * BYTES
        self.gate_level = [0] * BYTES
        self.gate_launch = [0.0] * BYTES
        self.open_window = [None] * BYTES
        self.windows = [[] for _ in range(BYTES)]
        self.carry = [None] * BYTES
        self.delivering = [False] * BYTES
        self.rck_value = 0
        self.nib_value = 0
        self.rx_static_generation = 0

        self.commands = {CMD_READ: 0, CMD_TOGGLE_ON: 0, CMD_TOGGLE_OFF: 0}
        self.commands_read15 = 0
        self.last_read_window = [None] * BYTES   # gate of the last PRBS-15 read, from its strobe start
        self.sequence_faults = 0        # gate opens under SEQUENCE_GAP_PS after a close
        self.late_reset_faults = 0      # gate opens within the retimer's late reset
        self.late_nibbles = 0
        self.held_pulse_words = 0
        self.unknown_reads = 0           # outputs of the logic that read X or Z
        self.state_changes_in_read = 0
        self.rck_cycles = [0] * BYTES
        self.running = False

    def start(self):
        self.running = True
        for coroutine in (self._commands(), self._zq(), self._rx_static(), self._gate()):
            cocotb.start_soon(coroutine)

    def stop(self):
        """Leave the ports alone from now on; each monitor returns at its next trigger."""
        self.running = False

    # HELPERS

    @staticmethod
    def now_ps():
        return get_sim_time("fs") / 1000.0

    def read_int(self, signal, default=0):
        value = signal.value
        if not value.is_resolvable:
            self.unknown_reads += 1
            return default
        return int(value)

    async def wait_until(self, time_ps):
        delay = time_ps - self.now_ps()
        if delay > 0:
            await Timer(round(delay * 1000), "fs")
            return True
        return False

    def field(self, value, index, width):
        return (value >> (index * width)) & ((1 << width) - 1)

    def state(self):
        """Codes as the analog slice sees them, per lane and per byte."""
        dut = self.dut
        trims = self.read_int(dut.slc_trim)
        cal = self.read_int(dut.slc_cal)
        hi = self.read_int(dut.vref_hi)
        lo = self.read_int(dut.vref_lo)
        cal_sel = self.read_int(dut.cal_sel)
        delay = self.read_int(dut.dly_code)
        rx_trim = self.read_int(dut.rx_trim)
        rx_cal = self.read_int(dut.rx_cal)
        return {
            "slc_trim": [[self.field(self.field(trims, lane, 24), part, 6) for part in range(4)]
                         for lane in range(LANES)],      # e_hi, e_lo, o_hi, o_lo
            "slc_cal": [(cal >> lane) & 1 for lane in range(LANES)],
            "vref_hi": [self.field(hi, lane, 6) for lane in range(LANES)],
            "vref_lo": [self.field(lo, lane, 6) for lane in range(LANES)],
            "cal_sel": [self.field(cal_sel, byte, 2) for byte in range(BYTES)],
            "dly_code": [self.field(delay, byte, 8) for byte in range(BYTES)],
            "rx_trim": [self.field(rx_trim, byte, 5) for byte in range(BYTES)],
            "rx_cal": [(rx_cal >> byte) & 1 for byte in range(BYTES)],
        }

    # DRAM COMMANDS

    async def _commands(self):
        dut = self.dut
        while True:
            await dut.dram_cmd.value_change
            if not self.running:
                return
            await ReadOnly()
            command = self.read_int(dut.dram_cmd)
            while command != CMD_NONE:
                pattern = self.read_int(dut.dram_pat)
                await RisingEdge(dut.clk_core)
                if not self.running:
                    return
                self.command(command, pattern, self.now_ps())
                await ReadOnly()
                command = self.read_int(dut.dram_cmd)

    def command(self, command, pattern, sample_ps):
        start = sample_ps + RL_PS
        self.commands[command] = self.commands.get(command, 0) + 1
        if command == CMD_READ:
            if pattern:
                states = list(self.prbs15)
                self.prbs15 = [prbs_bits(15, state, BURST_BITS)[1] for state in self.prbs15]
                kind = "read15"
                self.commands_read15 += 1
            else:
                states = [prbs7_seed(lane) for lane in range(LANES)]
                kind = "read7"
            self.bursts.append(Burst(kind, start, READ_EDGES, states))
        elif command == CMD_TOGGLE_ON:
            if self.toggle is None:
                self.toggle = Burst("toggle", start, None, [0] * LANES)
                self.bursts.append(self.toggle)
        elif command == CMD_TOGGLE_OFF:
            if self.toggle is not None:
                self.toggle.edges = edge_count(self.toggle.start_ps, start)
                self.toggle = None
        self.bursts = [burst for burst in self.bursts
                       if burst.last_edge_ps(self.flight_ps) > sample_ps - 50 * CORE_PS]

    def burst_after(self, time_ps):
        """The first burst whose strobe still has edges at the receiver at or after the time."""
        candidates = [burst for burst in self.bursts if burst.last_edge_ps(self.flight_ps) >= time_ps]
        return min(candidates, key=lambda burst: burst.start_ps) if candidates else None

    # ZQ COMPARATOR

    async def _zq(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_clk)
            await ReadOnly()
            if not self.running:
                return
            inputs = (self.read_int(dut.zq_phase), self.read_int(dut.zq_pu), self.read_int(dut.zq_pd),
                      self.read_int(dut.zq_swap))
            await FallingEdge(dut.zq_clk)
            if not self.running:
                return
            phase, pu, pd, swap = inputs
            dut.zq_cmp.value = int(self.phy.zq_cmp(phase, pu, pd, swap))

    # RECEIVER STATIC OUTPUT

    async def _rx_static(self):
        dut = self.dut
        while True:
            await First(dut.rx_trim.value_change, dut.rx_cal.value_change)
            if not self.running:
                return
            self.rx_static_generation += 1
            cocotb.start_soon(self._settle_rx_static(self.rx_static_generation))

    async def _settle_rx_static(self, generation):
        await Timer(round(RX_STATIC_SETTLE_PS * 1000), "fs")
        if generation != self.rx_static_generation or not self.running:
            return
        trims = self.read_int(self.dut.rx_trim)
        cal = self.read_int(self.dut.rx_cal)
        value = 0
        for byte in range(BYTES):
            if (cal >> byte) & 1:
                value |= int(self.phy.rx_static(byte, self.field(trims, byte, 5))) << byte
        self.dut.rx_static.value = value

    # READ GATE

    async def _gate(self):
        dut = self.dut
        while True:
            await dut.gate.value_change
            if not self.running:
                return
            now = self.now_ps()
            launch = round(now / TX_PS) * TX_PS
            if abs(now - launch) > 1.0:
                raise AdapterError(f"gate changed at {now} ps, off the clk_tx edges")
            words = self.read_int(dut.gate)
            for byte in range(BYTES):
                word = self.field(words, byte, 4)
                if word != self.gate_word[byte]:
                    self.gate_word_changed(byte, word, launch)

    def gate_word_changed(self, byte, word, launch):
        previous = self.gate_word[byte]
        held = round((launch - self.gate_launch[byte]) / TX_PS) - 1
        if held > 0 and previous not in (0, 15):
            # A mixed word held over several cycles pulses the gate every cycle. Its windows are counted late,
            # and their strobe edges are dropped, because every such pulse breaks the sequencing rule anyway.
            self.held_pulse_words += 1
            for cycle in range(1, held + 1):
                changes, self.gate_level[byte] = gate_changes(
                    self.gate_level[byte], previous, self.gate_launch[byte] + cycle * TX_PS, self.latency_ps)
                for time, level in changes:
                    self.gate_edge(byte, time, level, deliver=False)
        changes, self.gate_level[byte] = gate_changes(self.gate_level[byte], word, launch, self.latency_ps)
        for time, level in changes:
            self.gate_edge(byte, time, level, deliver=True)
        self.gate_word[byte] = word
        self.gate_launch[byte] = launch

    def gate_edge(self, byte, time, level, deliver):
        if level == 1:
            previous = self.windows[byte][-1] if self.windows[byte] else None
            window = Window(byte, time)
            if previous is not None and previous.close_ps is not None:
                window.gap_ps = time - previous.close_ps
                if window.gap_ps < SEQUENCE_GAP_PS:
                    self.sequence_faults += 1
                if window.gap_ps < self.late_reset_ps:
                    self.late_reset_faults += 1
            self.windows[byte].append(window)
            self.open_window[byte] = window
            if deliver and not self.strobe_dead:
                cocotb.start_soon(self._deliver(window))
        else:
            window = self.open_window[byte]
            window.close_ps = time
            self.open_window[byte] = None

    # STROBE AND DATA

    def gated(self, window, edge_time_ps):
        return edge_time_ps >= window.open_ps and (window.close_ps is None or edge_time_ps < window.close_ps)

    async def _deliver(self, window):
        """Drive rck and rx_nib for one gate window in real time, burst by burst."""
        byte = window.byte
        while self.delivering[byte]:
            await Timer(round(UI_PS * 1000), "fs")
        self.delivering[byte] = True

        # decisions left over from the last window survive only inside the retimer's late reset
        pending = self.carry[byte] if window.gap_ps < self.late_reset_ps and self.carry[byte] else []
        self.carry[byte] = None
        cursor = window.open_ps
        last_burst = None
        while window.close_ps is None or cursor < window.close_ps:
            if not self.running:
                return
            burst = self.burst_after(cursor)
            if burst is None:
                # a command issued from now on strobes 20 ns later, after any close already known
                if window.close_ps is not None:
                    break
                await Timer(round(CORE_PS * 1000), "fs")
                if not self.running:
                    return
                continue
            first = first_edge(burst.start_ps, self.flight_ps, cursor, burst.edges, self.lost_pulses)
            if first is None:
                cursor = burst.last_edge_ps(self.flight_ps) + UI_PS / 2
                continue
            first_time = self.receiver_ps(burst, first)
            if window.close_ps is not None and first_time >= window.close_ps:
                break

            if burst.kind == "toggle":
                # the state is read once a chunk, so trims that move while the gate stays open take effect
                end = first + TOGGLE_CHUNK_EDGES
                await self.wait_until(first_time - 2 * UI_PS)
                if not self.running:
                    return
                if burst.edges is not None:
                    end = min(end, burst.edges)
                if end <= first:
                    cursor = burst.last_edge_ps(self.flight_ps) + UI_PS / 2
                    continue
                next_cursor = self.receiver_ps(burst, end - 0.5)
                close = next_cursor if window.close_ps is None else min(next_cursor, window.close_ps)
            else:
                close = window.close_ps
                if close is None:
                    close = burst.last_edge_ps(self.flight_ps) + UI_PS / 2
                next_cursor = burst.last_edge_ps(self.flight_ps) + UI_PS / 2

            last_burst = burst
            state = self.state()
            edges = [index for index in range(first, burst.edges if burst.edges is not None else end)
                     if self.receiver_ps(burst, index) < close]
            decided = self.decisions(byte, burst, state, cursor, close)
            count = len(decided[byte * LANES_PER_BYTE])
            if count and count != len(edges):
                raise AdapterError(f"byte {byte}: the model decided {count} edges, the gate passes {len(edges)}")
            rising, falling = self.strobe_delay_ps(state["dly_code"][byte], byte)
            for position, index in enumerate(edges[:count]):
                pending.append(({lane: decided[lane][position] for lane in decided},
                                 burst.start_ps + index * UI_PS + (falling if index % 2 else rising),
                                 self.receiver_ps(burst, index)))
            used = await self.write_nibbles(window, pending, burst, state)
            pending = pending[used:]
            cursor = next_cursor

        if last_burst is not None and last_burst.kind == "read15" and window.close_ps is not None:
            self.last_read_window[byte] = (window.open_ps - last_burst.start_ps,
                                           window.close_ps - last_burst.start_ps)

        # decisions that no edge wrote stay in the retimer until its late reset, which writes a nibble whose rck
        # edge has risen
        kept = [entry for entry in pending if self.gated(window, entry[2])]
        if self.rck_high(byte) and window.close_ps is not None:
            await self.late_write(window, kept)
        else:
            self.carry[byte] = kept or None
        self.delivering[byte] = False

    def receiver_ps(self, burst, index):
        return burst.start_ps + self.flight_ps + index * UI_PS

    def strobe_delay_ps(self, code, byte):
        rising, falling = self.phy.strobe_delay(code, byte)
        return rising * 1e12, falling * 1e12

    def decisions(self, byte, burst, state, gate_open, gate_close):
        lanes = range(byte * LANES_PER_BYTE, (byte + 1) * LANES_PER_BYTE)
        faults = {}
        if self.tap_faults and burst.kind == "read15" and self.in_dfe_sweep():
            faults, state = self.tap_fixture(byte, state)
        answer = self.phy.gated_decisions(byte, state, gate_open - burst.start_ps, gate_close - burst.start_ps,
                                          burst.stream())
        decided = check_decisions({lane: list(answer[lane]) for lane in answer}, lanes)
        for lane, (tap, action) in faults.items():
            if action == "invert":
                decided[lane] = [1 - bit for bit in decided[lane]]
            elif action == "flip_once" and (lane, tap) not in self.flipped and len(decided[lane]) > FLIPPED_DECISION:
                self.flipped.add((lane, tap))
                decided[lane][FLIPPED_DECISION] ^= 1
        return decided

    # DFE TAP FIXTURE

    def in_dfe_sweep(self):
        return self.read_int(self.dut.dut.u_train.group) == DFE_GROUP

    def tap_fixture(self, byte, state):
        """The fixture's actions on one byte at the current taps, and the state with any borrowed thresholds."""
        taps = self.read_int(self.dut.dut.taps)
        scale = self.read_int(self.dut.dut.tap_scale)
        faults = {}
        moved = dict(state, vref_hi=list(state["vref_hi"]), vref_lo=list(state["vref_lo"]))
        for lane, actions in self.tap_faults.items():
            if lane // LANES_PER_BYTE != byte:
                continue
            tap = self.field(taps, lane, 3)
            action = actions.get(tap)
            if action in ("invert", "flip_once"):
                faults[lane] = (tap, action)
            elif isinstance(action, int) and 0 <= action < 8:
                shift = scale * (action - tap)
                moved["vref_hi"][lane] = min(63, max(0, state["vref_hi"][lane] + shift))
                moved["vref_lo"][lane] = min(63, max(0, state["vref_lo"][lane] - shift))
            elif action is not None:
                raise AdapterError(f"lane {lane} tap {tap}: unknown fixture action {action!r}")
        return faults, moved

    def rck_high(self, byte):
        return bool(self.rck_value >> byte & 1)

    async def raise_rck(self, byte, nibble):
        """The retimer's rising rck edge at the time of the nibble's raising ck edge, with the nibble on rx_nib."""
        on_time = await self.wait_until(nibble[RCK_RISE_EDGE][1] + RETIMER_PS)
        if not on_time:
            self.late_nibbles += 1
        nibbles = {lane: pack_nibble([nibble[k][0][lane] for k in range(4)]) for lane in nibble[0][0]}
        self.nib_value = (self.nib_value & ~byte_mask(byte)) | byte_field(nibbles, byte)
        self.dut.rx_nib.value = self.nib_value
        self.rck_value |= 1 << byte
        self.dut.rck.value = self.rck_value

    def lower_rck(self, window):
        byte = window.byte
        self.rck_value &= ~(1 << byte)
        self.dut.rck.value = self.rck_value
        self.rck_cycles[byte] += 1
        window.nibbles += 1

    async def write_nibbles(self, window, pending, burst, state):
        """Raise rck for every nibble whose raising ck edge has passed the gate and write those whose lowering
        edge has too; returns the decisions written. rck stays high for a nibble still short of its lowering edge."""
        byte = window.byte
        used = 0
        while used + RCK_RISE_EDGE < len(pending):
            if not self.rck_high(byte):
                await self.raise_rck(byte, pending[used:])
                if not self.running:
                    return used
            if used + RCK_FALL_EDGE >= len(pending):
                break
            await self.wait_until(pending[used + RCK_FALL_EDGE][1] + RETIMER_PS)
            self.lower_rck(window)
            used += 4
        if burst.kind != "toggle" and self.state() != state:
            self.state_changes_in_read += 1
        return used

    async def late_write(self, window, kept):
        """The nibble whose rck edge rose after the last lowering edge, written by the late reset unless the gate
        opens again first, which keeps the divider running and the decisions in the retimer."""
        byte = window.byte
        await self.wait_until(window.close_ps + self.late_reset_ps)
        if not self.running:
            return
        if self.open_window[byte] is not None and self.open_window[byte] is not window:
            self.carry[byte] = kept
            return
        self.lower_rck(window)
