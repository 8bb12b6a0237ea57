import dataclasses
import json
import os
from pathlib import Path

import cocotb

from model import phy as model_phy
from model import tables as model_tables
from tb.logic import registers
from tb.logic.bench import SEED, Bench, adapter_failures, status_flags

STEP_LIMIT_US = 20


# SETUP

def settings():
    return json.loads(Path(os.environ["MISMATCH_CASE"]).read_text())


def write(path, result):
    Path(path).write_text(json.dumps(result, indent=1))


async def started(dut, tables, slicer_shift=None, rx_shift=None):
    """A bench whose hardware is the given curves with no drawn offsets on top of them."""
    bench = Bench(dut, tables, raw_sigma=0.0)
    phy = model_phy.Phy(tables, seed=SEED, slicer_sigma=0.0, rx_sigma=0.0, slicer_shift=slicer_shift,
                        rx_shift=rx_shift)
    bench.phy = phy
    bench.adapter.phy = phy
    await bench.reset()
    return bench


async def pulse_ends(bench, signal):
    """Wait until a control output is asserted and then released; False at the limit."""
    read = bench.adapter.read_int
    if not await bench.until(lambda: read(signal) != 0, STEP_LIMIT_US):
        return False
    return await bench.until(lambda: read(signal) == 0, STEP_LIMIT_US)


async def finished(bench):
    status = await registers.read(bench.dut, registers.STATUS)
    failures = adapter_failures(bench.adapter)
    bench.adapter.stop()
    return status, failures


# SLICERS

@cocotb.test()
async def trim_slicers(dut):
    """One offset trim of 64 sampled slicers and two sampled receivers."""
    given = settings()
    tables = model_tables.load(given["tables"])
    bench = await started(dut, tables, given["slicer_shift"], given["rx_shift"][0])
    done = await pulse_ends(bench, dut.slc_cal)
    state = bench.adapter.state()
    status, failures = await finished(bench)
    write(given["out_slicers"], {"finished": done, "slc_trim": state["slc_trim"], "rx_trim": state["rx_trim"],
                                 "status": status, "faults": failures})
    assert done and not failures, f"slicer trim did not finish cleanly: {failures}"


# RECEIVERS

@cocotb.test()
async def trim_receivers(dut):
    """The receiver trim of the remaining sampled receivers, two a run."""
    given = settings()
    tables = model_tables.load(given["tables"])
    runs = []
    for pair in given["rx_shift"][1:]:
        bench = await started(dut, tables, rx_shift=pair)
        done = await pulse_ends(bench, dut.rx_cal)
        trims = bench.adapter.state()["rx_trim"]
        status, failures = await finished(bench)
        runs.append({"finished": done, "rx_trim": trims, "status": status, "faults": failures})
    write(given["out_receivers"], {"runs": runs})
    assert all(run["finished"] and not run["faults"] for run in runs), "a receiver trim did not finish cleanly"


# ZQ

@cocotb.test()
async def zq_samples(dut):
    """ZQ with a good 240 ohm on each sampled comparator's own offset."""
    given = settings()
    tables = model_tables.load(given["tables"])
    runs = []
    for offset in given["zq_offsets"]:
        sampled = dataclasses.replace(tables, zq=dataclasses.replace(tables.zq, offset=offset))
        bench = await started(dut, sampled)
        done = await bench.until(bench.zq_finished, STEP_LIMIT_US)
        codes = {"drv_pu": bench.adapter.read_int(dut.drv_pu), "drv_pd": bench.adapter.read_int(dut.drv_pd)}
        status, failures = await finished(bench)
        flags = status_flags(status)
        runs.append({"finished": done, **codes, "status": status, "faults": failures,
                     "accepted": not (flags["fail"]["zq"] or flags["timeout"]["zq"])})
    write(given["out_zq"], {"runs": runs})
    assert all(run["finished"] and not run["faults"] for run in runs), "a ZQ run did not finish cleanly"
