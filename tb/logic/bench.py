import dataclasses
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import line as model_line  # noqa: E402
from model import margin as model_margin  # noqa: E402
from model import phy as model_phy  # noqa: E402
from model import tables as model_tables  # noqa: E402
from tb.logic import phy_adapter as pa  # noqa: E402
from tb.logic import registers  # noqa: E402

SEED = 1
LARGEST_ZQ_OFFSET = 5e-3       # comparator raw offset the zq_cal budget allows (4 sigma)
LEG_TARGET_OHM = 240.0         # one of six legs at 40 ohm
TRAIN_LIMIT_US = 200
CHECK_BURSTS = 4
SLICER_TRIM_CODES = 64
RX_TRIM_CODES = 32
STEP = {"zq": 0, "trim": 1, "gate": 2, "scan": 3, "dfe": 4}
CENTRING_LIMIT_UI = 0.06       # a little under two delay codes at tt, one and a half at ss
SUMMARY = {"unknown_outputs": 0, "cases": {}}
SHARED = {}


# TABLES AND SETUP

def corner_tables():
    try:
        paths = json.loads(os.environ["LOGIC_TABLES"])
    except (KeyError, ValueError) as error:
        raise pa.AdapterError(f"LOGIC_TABLES is missing or garbled ({error})") from None
    return {corner: model_tables.load(path) for corner, path in paths.items()}


def typical(tables):
    return tables.get("tt") or next(iter(tables.values()))


def write_summary():
    path = os.environ.get("LOGIC_SUMMARY")
    if path:
        Path(path).write_text(json.dumps(SUMMARY, indent=1))


def report(dut, name, failures, figures):
    passed = not failures
    SUMMARY["cases"][name] = {"passed": passed, "failures": failures, **figures}
    write_summary()
    for line in failures:
        dut._log.error(f"{name}: {line}")
    figure_text = " ".join(f"{key}={value}" for key, value in figures.items())
    dut._log.info(f"case {name}: {'pass' if passed else 'FAIL'} {figure_text}")
    assert passed, f"{name}: " + "; ".join(failures)


def closed_eye(tables):
    """The same channel with a second post-cursor as large as the main cursor.

    The one-tap DFE cannot cancel it, and a bit with a one two UI earlier lands on the level of a lone one, so no
    threshold or tap setting separates the data. A large first post-cursor would not do: a threshold above the main
    cursor then reads the previous bit, which a self-seeded PRBS check accepts.
    """
    pulse = tables.pulse
    victim = pulse.victim.copy()
    samples_per_ui = int(round(tables.ui / pulse.dt))
    peak = int(np.argmax(victim - pulse.base))
    half = samples_per_ui // 2
    shape = victim[peak - half: peak + half] - pulse.base
    start = peak + 2 * samples_per_ui - half
    stop = min(len(victim), start + len(shape))
    victim[start:stop] += shape[:stop - start]
    return dataclasses.replace(tables, pulse=dataclasses.replace(pulse, victim=victim))


def one_ui_late(skew=None):
    skew = model_phy.default_skews() if skew is None else np.array(skew, dtype=float)
    skew = skew.copy()
    skew[pa.LANES_PER_BYTE:] += pa.UI_PS * 1e-12
    return skew


def all_late(delay, skew=None):
    """Every lane of both bytes launched delay seconds later than its own skew."""
    skew = model_phy.default_skews() if skew is None else np.array(skew, dtype=float)
    return skew + delay


# BENCH

def make_phy(tables, skew=None, raw_sigma=None, line=None):
    """The model's PHY, with the raw slicer and receiver offset spread given or at the model's own figures, and
    the strobe lines given or nominal."""
    if raw_sigma is None:
        return model_phy.Phy(tables, seed=SEED, skew=skew, line=line)
    try:
        return model_phy.Phy(tables, seed=SEED, skew=skew, raw_sigma=raw_sigma, line=line)
    except TypeError:
        return model_phy.Phy(tables, seed=SEED, skew=skew, slicer_sigma=raw_sigma, rx_sigma=raw_sigma, line=line)


class Bench:
    def __init__(self, dut, tables, strobe_dead=False, zq_reference_ohm=240.0, zq_extra_offset=0.0, skew=None,
                 raw_sigma=None, tap_faults=None, line=None):
        self.dut = dut
        self.tables = tables
        self.phy = make_phy(tables, skew, raw_sigma, line)
        self.phy.zq_reference_ohm = zq_reference_ohm
        self.phy.zq_extra_offset = zq_extra_offset
        self.adapter = pa.Adapter(dut, self.phy, tables, strobe_dead=strobe_dead, tap_faults=tap_faults)
        self.release_ps = None
        self.done_ps = None

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("reg_addr", "reg_wdata", "reg_wr", "zq_cmp", "rx_static", "rck", "rx_nib"):
            getattr(dut, name).value = 0
        await Timer(4 * pa.CORE_PS, "ps")
        self.adapter.start()
        await FallingEdge(dut.clk_core)
        dut.rst_n.value = 1
        self.release_ps = pa.Adapter.now_ps()
        await RisingEdge(dut.clk_core)
        await RisingEdge(dut.clk_core)
        await ReadOnly()
        self.count_unknown()

    def count_unknown(self):
        count = 0
        for name in registers.OUTPUTS:
            text = str(getattr(self.dut, name).value)
            count += sum(1 for char in text if char not in "01")
        SUMMARY["unknown_outputs"] += count
        write_summary()
        return count

    async def until(self, condition, limit_us, poll_cycles=8):
        """Wait until condition() holds, checking every few core cycles; False at the limit."""
        deadline = pa.Adapter.now_ps() + limit_us * 1e6
        while pa.Adapter.now_ps() < deadline:
            if condition():
                return True
            await Timer(poll_cycles * pa.CORE_PS, "ps")
        return condition()

    async def train(self, limit_us=TRAIN_LIMIT_US):
        await First(RisingEdge(self.dut.train_done), Timer(limit_us * 1e6, "ps"))
        if self.dut.train_done.value.is_resolvable and int(self.dut.train_done.value):
            self.done_ps = pa.Adapter.now_ps()
            return True
        return False

    def zq_finished(self):
        return self.adapter.read_int(self.dut.rx_cal) != 0

    async def results(self):
        """Registers and threshold codes at the end of a run; the adapter then leaves the ports alone."""
        before = registers.UNKNOWN["bits"]
        result = await registers.results(self.dut)
        state = self.adapter.state()
        result["vref_hi"] = state["vref_hi"]
        result["vref_lo"] = state["vref_lo"]
        self.adapter.stop()
        SUMMARY["unknown_outputs"] += registers.UNKNOWN["bits"] - before + self.adapter.unknown_reads
        write_summary()
        return result

    def train_us(self):
        if self.done_ps is None or self.release_ps is None:
            return None
        return round((self.done_ps - self.release_ps) / 1e6, 3)


# PORT RECORDERS

class PortRecorder:
    """Values of some ports after every rising clk_tx edge, as (time in ps, printed value)."""

    def __init__(self, dut, names):
        self.dut = dut
        self.samples = {name: [] for name in names}
        self.running = False

    def start(self):
        self.running = True
        cocotb.start_soon(self._sample())

    def stop(self):
        self.running = False

    async def _sample(self):
        while self.running:
            await RisingEdge(self.dut.clk_tx)
            await ReadOnly()
            if not self.running:
                return
            now = pa.Adapter.now_ps()
            for name, samples in self.samples.items():
                samples.append((now, str(getattr(self.dut, name).value)))


class GateRecorder:
    """Every change of the gate port, and every window that the burst engine asks of the gate stage.

    A request's T0 is the core edge after gate_go rises, the edge on which the stage takes the bounds. Times are
    clk_tx edge numbers, and the first change is the port's value at the start.
    """

    def __init__(self, dut):
        self.dut = dut
        self.engine = dut.dut.u_burst
        self.changes = []
        self.requests = []
        self.off_edge = 0
        self.running = False

    def start(self):
        self.running = True
        self.first_edge = edge_number(pa.Adapter.now_ps())
        self.changes.append((self.first_edge, str(self.dut.gate.value)))
        cocotb.start_soon(self._changes())
        cocotb.start_soon(self._requests())

    def stop(self):
        self.running = False
        self.last_edge = edge_number(pa.Adapter.now_ps())

    async def _changes(self):
        while self.running:
            await self.dut.gate.value_change
            if not self.running:
                return
            now = pa.Adapter.now_ps()
            if abs(now - round(now / pa.TX_PS) * pa.TX_PS) > 1.0:
                self.off_edge += 1
            self.changes.append((edge_number(now), str(self.dut.gate.value)))

    async def _requests(self):
        engine = self.engine
        while self.running:
            await RisingEdge(engine.gate_go)
            await ReadOnly()
            if not self.running:
                return
            bounds = tuple(int(signal.value) if signal.value.is_resolvable else -1
                           for signal in (engine.gate_open0, engine.gate_close0, engine.gate_open1,
                                          engine.gate_close1))
            self.requests.append((edge_number(pa.Adapter.now_ps() + pa.CORE_PS), bounds))


def edge_number(time_ps):
    return round(time_ps / pa.TX_PS)


def status_flags(status):
    return {
        "fail": {step: bool(status >> index & 1) for step, index in STEP.items()},
        "timeout": {step: bool(status >> (5 + index) & 1) for step, index in STEP.items()},
        "dfe_edge": bool(status >> 10 & 1),
        "slip_missing": bool(status >> 11 & 1),
        "busy": bool(status >> 14 & 1),
        "done": bool(status >> 15 & 1),
    }


def flagged(status, step):
    flags = status_flags(status)
    return flags["fail"][step] or flags["timeout"][step]


# CHECKS

def check_reads(bench, result, bursts=CHECK_BURSTS):
    """PRBS-15 reads on the model at the trained codes, with the gate of the last trained read.

    Returns the errors and bits per lane. The decision at index slip is data bit 0.
    """
    adapter = bench.adapter
    state = adapter.state()
    errors = [0] * pa.LANES
    bits = [0] * pa.LANES
    states = list(adapter.prbs15)
    for _ in range(bursts):
        for byte in range(pa.BYTES):
            window = adapter.last_read_window[byte]
            if window is None:
                raise pa.AdapterError(f"byte {byte} had no read window to copy")
            open_rel, close_rel = window
            lanes = range(byte * pa.LANES_PER_BYTE, (byte + 1) * pa.LANES_PER_BYTE)
            stream = {"kind": "read15", "state": {lane: states[lane] for lane in lanes}}
            answer = bench.phy.gated_decisions(byte, state, open_rel, close_rel, stream)
            decided = pa.check_decisions({lane: list(answer[lane]) for lane in answer}, lanes)
            slip = result["slip"][byte]
            for lane in lanes:
                data, _ = pa.prbs_bits(15, states[lane], pa.BURST_BITS)
                got = decided[lane][slip:slip + pa.BURST_BITS]
                bits[lane] += pa.BURST_BITS
                errors[lane] += sum(1 for a, b in zip(got, data) if a != b) + pa.BURST_BITS - len(got)
        states = [pa.prbs_bits(15, lfsr, pa.BURST_BITS)[1] for lfsr in states]
    return errors, bits


def largest_zq_offset(tables):
    return getattr(tables.zq, "largest", LARGEST_ZQ_OFFSET)


def leg_codes(tables):
    return (pa.nearest_code(tables.legs.pu_ohm, LEG_TARGET_OHM),
            pa.nearest_code(tables.legs.pd_ohm, LEG_TARGET_OHM))


def adapter_failures(adapter):
    """Anything that kept the adapter from answering as the hardware would."""
    failures = []
    if adapter.late_nibbles:
        failures.append(f"{adapter.late_nibbles} nibbles written after their strobe edge")
    if adapter.state_changes_in_read:
        failures.append(f"codes changed during {adapter.state_changes_in_read} read windows")
    if adapter.held_pulse_words:
        failures.append(f"{adapter.held_pulse_words} gate words pulsed over several cycles")
    if adapter.unknown_reads:
        failures.append(f"{adapter.unknown_reads} reads of an unknown output")
    return failures


def best_code(residual, codes):
    """Trim code that leaves the smallest residual offset."""
    return min(range(codes), key=lambda code: abs(residual(code)))


def trim_failures(phy, result):
    """Every slicer and receiver trim within one code of the code that best cancels its own offset."""
    failures = []
    for lane in range(pa.LANES):
        for slicer, name in enumerate(("e_hi", "e_lo", "o_hi", "o_lo")):
            best = best_code(lambda code: phy.slicer_residual(lane, slicer, code), SLICER_TRIM_CODES)
            if abs(result["slc_trim"][lane][slicer] - best) > 1:
                failures.append(f"lane {lane} {name}: trim {result['slc_trim'][lane][slicer]}, best {best}")
    for byte in range(pa.BYTES):
        best = best_code(lambda code: phy.rx_residual(byte, code), RX_TRIM_CODES)
        if abs(result["rx_trim"][byte] - best) > 1:
            failures.append(f"byte {byte} receiver: trim {result['rx_trim'][byte]}, best {best}")
    return failures


def expected_pick(counts):
    """Tap and edge flag that the sequencer picks from a lane's record: the centre of the first longest clean run,
    rounded down, and tap 2 when no tap is clean."""
    found = pa.passing_range(counts)
    if found is None:
        return 2, False
    low, high = found
    return (low + high) // 2, low == 0 or high == registers.TAPS - 1


def record_failures(result):
    """Every count within its 4-bit field and every tap where the record puts it."""
    failures = []
    for lane, counts in enumerate(result["dfe_errors"]):
        if any(not 0 <= count <= registers.DFE_SATURATED for count in counts):
            failures.append(f"lane {lane}: record {counts} outside 0..{registers.DFE_SATURATED}")
        tap, _ = expected_pick(counts)
        if result["taps"][lane] != tap:
            failures.append(f"lane {lane}: tap {result['taps'][lane]}, record {counts} gives {tap}")
    return failures


def training_failures(bench, result, tables):
    failures = adapter_failures(bench.adapter)
    flags = status_flags(result["status"])
    for step in STEP:
        if flags["fail"][step] or flags["timeout"][step]:
            failures.append(f"{step} step flagged (status 0x{result['status']:04x})")
    if flags["dfe_edge"]:
        failures.append("a DFE passing range touches 0 or 7")
    if flags["slip_missing"]:
        failures.append("bit slip not found")
    failures += trim_failures(bench.phy, result)
    pu, pd = leg_codes(tables)
    if abs(result["drv_pu"] - pu) > 1 or abs(result["drv_pd"] - pd) > 1:
        failures.append(f"drv_pu/pd {result['drv_pu']}/{result['drv_pd']}, nearest 40 ohm {pu}/{pd}")
    for lane in range(pa.LANES):
        taps = result["dfe_errors"][lane]
        found = pa.passing_range(taps)
        if found is None:
            failures.append(f"lane {lane}: no tap passes ({taps})")
            continue
        low, high = found
        if low == 0 or high == 7:
            failures.append(f"lane {lane}: passing range {low}..{high} touches the ends")
        if result["taps"][lane] not in ((low + high) // 2, (low + high + 1) // 2):
            failures.append(f"lane {lane}: tap {result['taps'][lane]}, passing range {low}..{high}")
    return failures


def centring_failures(tables, result, skew=None, phase_step=model_margin.PHASE_STEP):
    """The trained delay codes against the codes that centre the model's 1e-12 windows, as margin lost."""
    codes = {name: result[name] for name in ("dly_code", "vref_hi", "vref_lo") if name in result}
    found = model_margin.margin(tables, codes, skews=skew, phase_step=phase_step,
                                line=model_line.nominal(tables.delay))
    failures = []
    if not found["centring_ui"] <= CENTRING_LIMIT_UI:
        failures.append(f"delay codes {codes['dly_code']} lose {found['centring_ui']:.3f} UI to centring "
                        f"(best codes {found['best_code']}, limit {CENTRING_LIMIT_UI} UI)")
    figures = {"centring_ui": round(found["centring_ui"], 4), "margin_ui": round(found["margin_ui"], 4),
               "best_code": found["best_code"]}
    return failures, figures


async def zq_only(dut, tables, **bench_args):
    bench = Bench(dut, tables, **bench_args)
    await bench.reset()
    finished = await bench.until(bench.zq_finished, 10)
    result = await bench.results()
    return finished, result, adapter_failures(bench.adapter)
