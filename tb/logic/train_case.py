import json
import os
from pathlib import Path

import cocotb

from model import tables as model_tables
from tb.logic import phy_adapter as pa
from tb.logic.bench import TRAIN_LIMIT_US, Bench, status_flags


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
    bench = Bench(dut, tables, zq_extra_offset=settings["zq_extra_offset"], raw_sigma=settings["raw_sigma"])
    await bench.reset()
    if settings["zq_only"]:
        finished = await bench.until(bench.zq_finished, 10)
    else:
        finished = await bench.train(TRAIN_LIMIT_US)
    result = await bench.results()
    Path(settings["out"]).write_text(json.dumps(codes(bench, result, finished, settings["zq_only"]), indent=1))
    assert finished, "the training did not finish"
