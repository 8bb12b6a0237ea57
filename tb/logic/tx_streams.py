import dataclasses

from tb.dram import prbs

LANES = 16
BYTES = 2
NIBBLE = 4
WORD_BITS = 16
TX_PER_CORE = 4
GATE_CYCLES = 256          # clk_tx cycles of one gate window, from T0
UNKNOWN_CHARS = set("xXzZuUwWlLhH-")

# control register 0x00
ENABLE = 0x2
ORDER15 = 0x4
RESTART = 0x8


class StreamError(ValueError):
    pass


def prbs7_seed(lane):
    return lane + 1


def prbs15_seed(lane):
    return (0x1D2B + 0x0101 * lane) & 0x7FFF


# PORT SAMPLES TO BIT STREAMS

def port_bits(text, width):
    """Bits of a port value as the simulator prints it, bit 0 first; an unknown bit is None."""
    if not isinstance(text, str) or len(text) != width:
        raise StreamError(f"port sample {text!r} is not {width} bits")
    bits = []
    for char in reversed(text):
        if char in "01":
            bits.append(int(char))
        elif char in UNKNOWN_CHARS:
            bits.append(None)
        else:
            raise StreamError(f"port sample {text!r} holds {char!r}")
    return bits


def lane_streams(samples, lanes=LANES, width=NIBBLE):
    """Each lane's bits in time order from a port of `width` UI a lane, sampled once a clk_tx cycle.

    Bit i of lane l's field (port bit l * width + i) is UI i of its cycle.
    """
    streams = [[] for _ in range(lanes)]
    for text in samples:
        bits = port_bits(text, lanes * width)
        for lane in range(lanes):
            streams[lane] += bits[lane * width:(lane + 1) * width]
    return streams


# WRITE REFERENCE

@dataclasses.dataclass(frozen=True)
class SourceCycle:
    """Control register as the PRBS sources read it on one core edge."""
    enable: bool
    restart: bool
    order15: bool


def source_cycles(writes, cycles):
    """The sources' inputs on core edges 0 to cycles - 1 from writes of the control register.

    writes holds (edge, value) for a write taken on that core edge. The register holds its value from the next
    edge on, and a restart is a pulse of one cycle, seen on the next edge alone.
    """
    enable = order15 = False
    restart_edge = None
    pending = sorted(writes)
    if len({edge for edge, _ in pending}) != len(pending):
        raise StreamError("two writes on one core edge")
    result = []
    for edge in range(cycles):
        result.append(SourceCycle(enable, restart_edge == edge, order15))
        while pending and pending[0][0] == edge:
            _, value = pending.pop(0)
            enable, order15 = bool(value & ENABLE), bool(value & ORDER15)
            if value & RESTART:
                restart_edge = edge + 1
    if pending:
        raise StreamError(f"write on edge {pending[0][0]} after the last of {cycles} cycles")
    return result


def write_reference(schedule, lanes=LANES):
    """Bits that every lane must send after each core edge, and which of them come from a PRBS.

    The word of a core edge goes out on the four clk_tx edges after it, up to and including the next shared edge.
    A source sends zeros unless the edge advanced its state and did not load it. The state starts at 1 from
    reset, as a PRBS-7.
    """
    longest = WORD_BITS * len(schedule)
    order_loaded = 7
    runs = [[int(bit) for bit in prbs(7, longest, 1)]] * lanes
    sent = 0
    bits = [[] for _ in range(lanes)]
    from_prbs = []
    counts = {7: 0, 15: 0, "zeros": 0, "restarts": 0}
    for cycle in schedule:
        order = 15 if cycle.order15 else 7
        if cycle.restart:
            seeds = [prbs15_seed(lane) if order == 15 else prbs7_seed(lane) for lane in range(lanes)]
            runs = [[int(bit) for bit in prbs(order, longest, seed)] for seed in seeds]
            order_loaded = order
            sent = 0
            counts["restarts"] += 1
        if cycle.enable and not cycle.restart:
            if order != order_loaded:
                raise StreamError("the order changed without a restart")
            for lane in range(lanes):
                bits[lane] += runs[lane][sent:sent + WORD_BITS]
            sent += WORD_BITS
            from_prbs += [True] * WORD_BITS
            counts[order] += WORD_BITS
        else:
            for lane in range(lanes):
                bits[lane] += [0] * WORD_BITS
            from_prbs += [False] * WORD_BITS
            counts["zeros"] += WORD_BITS
    return bits, from_prbs, counts


def compare_streams(expected, observed, from_prbs):
    """Bit by bit, in time order on every lane; every expected bit must be there."""
    if len(expected) != len(observed):
        raise StreamError(f"{len(observed)} lanes observed, {len(expected)} expected")
    result = {"bits": 0, "prbs_bits": 0, "zero_bits": 0, "mismatches": 0, "unknown": 0, "first": None}
    for lane, (want, got) in enumerate(zip(expected, observed)):
        if len(got) < len(want):
            raise StreamError(f"lane {lane}: {len(got)} bits observed, {len(want)} expected")
        if len(from_prbs) != len(want):
            raise StreamError(f"lane {lane}: {len(want)} expected bits against {len(from_prbs)} flags")
        for ui, (bit, seen) in enumerate(zip(want, got)):
            result["bits"] += 1
            result["prbs_bits" if from_prbs[ui] else "zero_bits"] += 1
            if seen is None:
                result["unknown"] += 1
            if seen != bit:
                result["mismatches"] += 1
                if result["first"] is None:
                    result["first"] = (lane, ui, bit, seen)
    return result


# GATE REFERENCE

def gate_word(open_ui, close_ui, cycle):
    """One byte's gate word in a cycle of its window: UI u is open for open_ui <= u < close_ui."""
    return sum(1 << ui for ui in range(NIBBLE) if open_ui <= NIBBLE * cycle + ui < close_ui)


def gate_reference(requests, first, last):
    """The gate port's word on every clk_tx edge from first to last.

    requests holds (edge of T0, (open0, close0, open1, close1)). A window runs GATE_CYCLES words from T0, and a
    later T0 takes over.
    """
    words = [0] * (last - first + 1)
    ordered = sorted(requests)
    for index, (start, bounds) in enumerate(ordered):
        if len(bounds) != 2 * BYTES:
            raise StreamError(f"gate request {bounds!r} does not hold two bounds a byte")
        stop = start + GATE_CYCLES
        if index + 1 < len(ordered):
            stop = min(stop, ordered[index + 1][0])
        for edge in range(max(start, first), min(stop, last + 1)):
            word = 0
            for byte in range(BYTES):
                word |= gate_word(bounds[2 * byte], bounds[2 * byte + 1], edge - start) << (NIBBLE * byte)
            words[edge - first] = word
    return words


def held_words(changes, first, last, width=BYTES * NIBBLE):
    """The port's word on every clk_tx edge from first to last, from its changes (edge, printed value).

    The word before the first change is 0, and an unknown word is None.
    """
    words = []
    word = 0
    pending = sorted(changes, key=lambda change: change[0])
    for edge in range(first, last + 1):
        while pending and pending[0][0] <= edge:
            bits = port_bits(pending.pop(0)[1], width)
            word = None if None in bits else sum(bit << index for index, bit in enumerate(bits))
        words.append(word)
    return words


def compare_gate(expected, observed):
    if len(expected) != len(observed):
        raise StreamError(f"{len(observed)} gate words observed, {len(expected)} expected")
    result = {"words": len(expected), "open_ui": 0, "mismatches": 0, "first": None}
    for index, (want, got) in enumerate(zip(expected, observed)):
        result["open_ui"] += bin(want).count("1")
        if got != want:
            result["mismatches"] += 1
            if result["first"] is None:
                result["first"] = (index, want, got)
    return result
