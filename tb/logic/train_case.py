import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from model import line as model_line
from model import tables as model_tables
from tb.logic import phy_adapter as pa
from tb.logic.bench import ROOT, TRAIN_LIMIT_US, Bench, status_flags

SEQUENCER = ROOT / "rtl" / "dq_train.sv"
STEP_TYPE = re.compile(r"typedef\s+enum\s+logic\s*\[\s*\d+\s*:\s*0\s*\]\s*\{([^}]*)\}\s*step_t\s*;")


# TRAINING TRACE

def step_names(source=SEQUENCER):
    """Sequencer steps in the order of their encoding, taken from the RTL's own type."""
    match = STEP_TYPE.search(Path(source).read_text())
    if match is None:
        raise pa.AdapterError(f"{source}: no step_t type")
    names = [name.strip() for name in match.group(1).split(",")]
    if not all(re.fullmatch(r"S_\w+", name) for name in names):
        raise pa.AdapterError(f"{source}: step_t has an entry with an explicit value")
    return [name[2:].lower() for name in names]


COMMAND_KIND = 2


def fields(value, count, width):
    return [(value >> (index * width)) & ((1 << width) - 1) for index in range(count)]


class Trace:
    """Every read the sequencer judged, with the codes it ran at and what the checker returned."""

    def __init__(self, dut):
        self.dut = dut
        self.top = dut.dut
        self.sequencer = dut.dut.u_train
        self.steps = step_names()
        self.reads = []

    def value(self, signal):
        value = signal.value
        if not value.is_resolvable:
            raise pa.AdapterError(f"{signal._name} is unknown at the end of a read")
        return int(value)

    async def follow(self):
        while True:
            await RisingEdge(self.top.burst_done)
            await ReadOnly()
            # TOGGLE_ON and TOGGLE_OFF are commands without a window, so the checkers hold nothing for them
            if self.value(self.top.u_burst.request_kind) < COMMAND_KIND:
                self.reads.append(self.record())

    def record(self):
        top, sequencer = self.top, self.sequencer
        step = self.value(sequencer.step)
        if step >= len(self.steps):
            raise pa.AdapterError(f"sequencer step {step} is outside step_t")
        return {
            "step": self.steps[step],
            "us": round(pa.Adapter.now_ps() / 1e6, 4),
            "dly_code": fields(self.value(self.dut.dly_code), pa.BYTES, 8),
            "vref_base": fields(self.value(top.vref_base), pa.BYTES, 6),
            "vref_trial": self.value(top.vref_trial),
            "vref_hi": fields(self.value(self.dut.vref_hi), pa.LANES, 6),
            "vref_lo": fields(self.value(self.dut.vref_lo), pa.LANES, 6),
            "taps": fields(self.value(top.taps), pa.LANES, 3),
            "nibbles": fields(self.value(top.nibbles), pa.BYTES, 5),
            "checked": fields(self.value(top.checked), pa.BYTES, 7),
            "errors": fields(self.value(top.errors), pa.LANES, 8),
            "scan_pass": fields(self.value(sequencer.scan_pass), pa.BYTES, 1),
            "slip_pass": fields(self.value(sequencer.slip_pass), pa.BYTES, 1),
        }


# CODES

def codes(bench, result, finished, zq_only):
    state = bench.adapter.state()
    flags = status_flags(result["status"])
    lanes = []
    for lane in range(pa.LANES):
        lanes.append({
            "lane": lane,
            "slc_trim": dict(zip(("e_hi", "e_lo", "o_hi", "o_lo"), state["slc_trim"][lane])),
            "vref_hi": state["vref_hi"][lane],
            "vref_lo": state["vref_lo"][lane],
            "tap": result["taps"][lane],
            "errors_per_tap": result["dfe_errors"][lane],
        })
    bytes_ = []
    for byte in range(pa.BYTES):
        bytes_.append({
            "byte": byte,
            "dly_code": state["dly_code"][byte],
            "rx_trim": state["rx_trim"][byte],
            "gate_offset": result["gate_offset"][byte],
            "bit_slip": result["slip"][byte],
            "vref_base": result["vref_base"][byte],
        })
    return {
        "corner": bench.tables.corner,
        "dly_code": state["dly_code"],
        "rx_trim": state["rx_trim"],
        "vref_hi": state["vref_hi"],
        "vref_lo": state["vref_lo"],
        "slc_trim": state["slc_trim"],
        "taps": result["taps"],
        "bit_slip": result["slip"],
        "gate_offset": result["gate_offset"],
        "finished": finished,
        "zq_only": zq_only,
        "drv_pu": result["drv_pu"],
        "drv_pd": result["drv_pd"],
        "zq_accepted": not (flags["fail"]["zq"] or flags["timeout"]["zq"]),
        "zq_codes": result["zq_codes"],
        "status": result["status"],
        "status_flags": flags,
        "train_us": bench.train_us(),
        "train_cycles": result["train_cycles"],
        "lanes": lanes,
        "bytes": bytes_,
        "gate_faults": {"under_4ns": bench.adapter.sequence_faults,
                        "within_late_reset": bench.adapter.late_reset_faults},
    }


@cocotb.test()
async def train_once(dut):
    """One training on the given tables, written out as codes."""
    settings = json.loads(os.environ["LOGIC_TRAIN"])
    tables = model_tables.load(settings["tables"])
    line = model_line.draw(tables.delay) if settings["line_errors"] else None
    bench = Bench(dut, tables, zq_extra_offset=settings["zq_extra_offset"], raw_sigma=settings["raw_sigma"],
                  line=line)
    trace = Trace(dut)
    follower = cocotb.start_soon(trace.follow())
    await bench.reset()
    if settings["zq_only"]:
        finished = await bench.until(bench.zq_finished, 10)
    else:
        finished = await bench.train(TRAIN_LIMIT_US)
    result = await bench.results()
    if follower.done():
        follower.result()
    follower.cancel()
    written = codes(bench, result, finished, settings["zq_only"])
    written["trace"] = trace.reads
    Path(settings["out"]).write_text(json.dumps(written, indent=1))
    assert finished, "the training did not finish"
