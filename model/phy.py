import numpy as np

from model import line as model_line
from model import superposition

LANES = 16
LANES_PER_BYTE = 8
BYTES = 2
SLICERS = ("e_hi", "e_lo", "o_hi", "o_lo")
PREAMBLE_CYCLES = 4
BURST_BITS = 64
POSTAMBLE_CYCLES = 2
PREAMBLE_BITS = 2 * PREAMBLE_CYCLES
SLICER_OFFSET_SIGMA = 15e-3  # input pair and latch, 10 mV a device
RX_OFFSET_SIGMA = 14e-3  # receiver input pair
NOISE_RMS = 1e-3
JITTER_RMS = 1e-12
ZQ_REFERENCE_OHM = 240.0
SKEW_SPAN = 8e-12

# A receiver offset moves the falling crossing of the channel-shaped strobe against the rising one by about
# 1 ps a mV (strobe slope 1.9 mV/ps at the crossing, both crossings moving).
RX_DCD_PER_VOLT = 1e-12 / 1e-3


def default_skews():
    """Per-bit skew over +-8 ps, each byte with one bit at each extreme and neighbours far apart."""
    levels = np.linspace(-SKEW_SPAN, SKEW_SPAN, LANES_PER_BYTE)
    order = (0, 5, 2, 7, 4, 1, 6, 3)
    byte = np.array([levels[index] for index in order])
    return np.concatenate([byte, byte[::-1]])


def nibbles_written(edges):
    """FIFO writes of a gate window whose first edges reach ck as the given number of edges, from a rising one.

    The retimer raises rck on edge 4n + 5 of the window with decisions 4n to 4n + 3 and lowers it, writing the
    FIFO, on edge 4n + 7. The late reset lowers an rck that no edge lowered, so nibble n is written once edge
    4n + 5 has come.
    """
    return max(0, (edges - 2) // 4)


def read7_seed(lane):
    return lane + 1


def read15_seed(lane):
    seed = (0x1D2B + 0x0101 * lane) & 0x7FFF
    return seed or 1


def own_curves(curves, shape, name):
    if curves is None:
        return None
    curves = np.array(curves, dtype=float)
    if curves.shape != shape or not np.all(np.isfinite(curves)):
        raise ValueError(f"{name} needs finite values in the shape {shape}, not {curves.shape}")
    return curves


# Every time is taken from the strobe's first rising edge at the DRAM pins. Pulse responses start at a bit's launch
# at the DRAM pins and the delay table runs from a DRAM strobe edge to ck at the slicers, so both share it.
class Phy:
    def __init__(self, tables, seed=1, residual_sigma=0.0, skew=None, slicer_sigma=SLICER_OFFSET_SIGMA,
                 rx_sigma=RX_OFFSET_SIGMA, noise=NOISE_RMS, jitter=JITTER_RMS, slicer_shift=None, rx_shift=None,
                 line=None):
        """residual_sigma is a per-slicer offset that the calibration cannot see (volts rms), added to the
        offset in normal operation only. slicer_shift (lane, slicer, trim code) and rx_shift (byte, trim code)
        give each slicer and receiver its own trim curve in place of the tables' one. line gives each byte's
        strobe its own delay line (model.line), the nominal table when absent."""
        self.tables = tables
        self.line = model_line.nominal(tables.delay) if line is None else line
        self.slicer_shift = own_curves(slicer_shift, (LANES, len(SLICERS), len(tables.slicer.trim_shift)),
                                       "slicer_shift")
        self.rx_shift = own_curves(rx_shift, (BYTES, len(tables.rx.trim_shift)), "rx_shift")
        self.seed = seed
        draw = np.random.default_rng(seed)
        self.slicer_offset = draw.normal(0.0, slicer_sigma, (LANES, len(SLICERS)))
        self.rx_offset = draw.normal(0.0, rx_sigma, BYTES)
        self.hidden_offset = draw.normal(0.0, 1.0, (LANES, len(SLICERS))) * residual_sigma
        self.noise_rng = np.random.default_rng([seed, 1])
        self.noise = noise
        self.jitter = jitter
        self.skew = default_skews() if skew is None else np.asarray(skew, dtype=float)
        if self.skew.shape != (LANES,):
            raise ValueError(f"skew needs {LANES} entries")
        self.zq_extra_offset = 0.0
        self.zq_reference_ohm = ZQ_REFERENCE_OHM
        self.prbs15_state = [read15_seed(lane) for lane in range(LANES)]
        self.last_decision = [0] * LANES
        self.pulse_time = tables.pulse.time

    # ZQ

    def zq_node(self, phase, pu, pd):
        legs, vddq = self.tables.legs, self.tables.vddq
        if phase == 0:
            if self.zq_reference_ohm is None:
                return 0.0
            return vddq * legs.pd_ohm[pd] / (legs.pd_ohm[pd] + self.zq_reference_ohm)
        if phase == 1:
            return vddq * legs.pd_ohm[pd] / (legs.pu_ohm[pu] + legs.pd_ohm[pd])
        raise ValueError(f"zq phase {phase} is not 0 or 1")

    def zq_cmp(self, phase, pu, pd, swap):
        offset = self.tables.zq.offset + self.zq_extra_offset
        difference = self.zq_node(phase, pu, pd) - self.tables.vddq / 2
        difference = difference - offset if not swap else -difference - offset
        if abs(difference) < self.tables.zq.resolution:
            return int(self.noise_rng.integers(2))
        return int(difference > 0) if self.tables.zq.polarity > 0 else int(difference < 0)

    # STROBE RECEIVER

    def rx_residual(self, byte, trim):
        shift = self.tables.rx.trim_shift[trim] if self.rx_shift is None else self.rx_shift[byte, trim]
        return self.rx_offset[byte] - shift

    def rx_static(self, byte, trim):
        """The receiver's static decision in cal, as the logic reads it: the tables' port level above half of vdd."""
        return int(self.tables.rx.static_level(self.rx_residual(byte, trim)) > 0.5)

    def strobe_delay(self, code, byte):
        return self.line.at(byte, code)

    # SLICERS

    def slicer_residual(self, lane, slicer, trim):
        if self.slicer_shift is None:
            return self.slicer_offset[lane, slicer] - self.tables.slicer.trim_shift[trim]
        return self.slicer_offset[lane, slicer] - self.slicer_shift[lane, slicer, trim]

    # DRAM

    def lane_bits(self, lane, kind, state=None):
        """Bits the DRAM sends on a lane, one a UI from the strobe's first edge, with the preamble zeros."""
        if kind == "toggle":
            return np.zeros(0, dtype=np.int8)
        if kind == "read7":
            data = superposition.prbs(7, BURST_BITS, state or read7_seed(lane))
        elif kind == "read15":
            data = superposition.prbs(15, BURST_BITS, state or self.prbs15_state[lane])
        else:
            raise ValueError(f"unknown DRAM stream {kind!r}")
        return np.concatenate([np.zeros(PREAMBLE_BITS, dtype=np.int8), data])

    def pad_volts(self, lane, bits_by_lane, times):
        pulse = self.tables.pulse
        volts = np.full(len(times), pulse.base, dtype=float)
        neighbours = ((lane - 1, pulse.aggressor1), (lane + 1, pulse.aggressor2))
        for source, response in ((lane, pulse.victim), *neighbours):
            if source not in bits_by_lane or bits_by_lane[source].size == 0:
                continue
            volts += superposition.superpose_at(self.pulse_time, response, bits_by_lane[source], self.skew[source],
                                                times, self.tables.ui)
        return volts

    # GATED DECISIONS

    def strobe_edges(self, byte, state, kind, gate_open, gate_close, cycles=None):
        """Indices k of the DRAM strobe edges (edge k at k UI, rising for even k) that pass the gate and reach ck.

        The strobe path swallows the first lost_pulses pulses of a burst from rest, which are narrowed by the
        channel, whether the gate passes them or not.
        """
        if state["rx_cal"][byte]:
            return []
        ui = self.tables.ui
        if kind == "toggle":
            if cycles is None and not np.isfinite(gate_close):
                raise ValueError("a toggle without a cycle count needs a finite gate close")
            total = 2 * cycles if cycles is not None else int(np.ceil(gate_close * 1e-12 / ui)) + 2
        else:
            total = 2 * (PREAMBLE_CYCLES + BURST_BITS // 2 + POSTAMBLE_CYCLES)
        edges = []
        for k in range(2 * self.tables.timing.lost_pulses, total):
            at_receiver = k * ui + self.tables.timing.flight
            if gate_open * 1e-12 <= at_receiver < gate_close * 1e-12:
                # the gate is glitch-free and opens only while the strobe is low
                if not edges and k % 2:
                    continue
                edges.append(k)
        return edges

    def gated_decisions(self, byte, state, gate_open, gate_close, stream):
        """Decisions of every lane of the byte for one gate window, in time order from the first gated edge."""
        if isinstance(stream, str):
            stream = {"kind": stream}
        kind = stream["kind"]
        given = stream.get("state", {})
        lanes = range(byte * LANES_PER_BYTE, (byte + 1) * LANES_PER_BYTE)

        bits_by_lane = {lane: self.lane_bits(lane, kind, given.get(lane)) for lane in lanes}
        if kind == "read15" and "state" not in stream:
            for lane in lanes:
                self.prbs15_state[lane] = superposition.prbs_state(15, BURST_BITS, self.prbs15_state[lane])
        edges = self.strobe_edges(byte, state, kind, gate_open, gate_close, stream.get("cycles"))

        # sampling instants of each edge at the slicers
        rising, falling = self.strobe_delay(state["dly_code"][byte], byte)
        falling += self.tables.rx.dcd + RX_DCD_PER_VOLT * self.rx_residual(byte, state["rx_trim"][byte])
        ui = self.tables.ui
        instants = np.array([k * ui + (rising if k % 2 == 0 else falling) for k in edges])

        cal_sel = state["cal_sel"][byte]
        decisions = {}
        for lane in lanes:
            times = instants + self.jitter * self.noise_rng.standard_normal(len(instants))
            volts = self.pad_volts(lane, bits_by_lane, times) if len(times) else np.zeros(0)
            noise = self.noise * self.noise_rng.standard_normal(len(instants))
            previous = self.last_decision[lane]
            out = []
            for index, k in enumerate(edges):
                odd = k % 2
                if cal_sel in (2, 3):
                    high = cal_sel == 3
                else:
                    high = bool(previous)
                slicer = 2 * odd + (0 if high else 1)
                reference = self.tables.vref.volts[state["vref_hi" if high else "vref_lo"][lane]]
                offset = self.slicer_residual(lane, slicer, state["slc_trim"][lane][slicer])
                if state["slc_cal"][lane]:
                    level = offset + noise[index]
                else:
                    level = volts[index] - reference + offset + self.hidden_offset[lane, slicer] + noise[index]
                previous = int(level > 0)
                out.append(previous)
            self.last_decision[lane] = previous
            decisions[lane] = out
        return decisions
