import time

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tb.logic import phy_adapter as pa
from tb.logic import registers
from tb.logic import tx_streams as ts
from tb.logic.bench import (SHARED, STEP, SUMMARY, TRAIN_LIMIT_US, Bench, GateRecorder, PortRecorder,
                            adapter_failures, all_late, centring_failures, check_reads, closed_eye, corner_tables,
                            expected_pick, flagged, largest_zq_offset, leg_codes, one_ui_late, record_failures, report,
                            status_flags, training_failures, typical, write_summary, zq_only)
from tb.logic.write_tap import write_post_stream  # noqa: F401  (collected with the cases here)

# Data 27 ps late at ss (eight delay codes) puts the first eye's DFE clean run across code 0 while the scan's
# region starts above it, so the re-centring must move on to the next eye.
FLOOR_SHIFT_S = 27e-12


async def whole_training(dut, tables, recorder=None, **bench_args):
    bench = Bench(dut, tables, **bench_args)
    await bench.reset()
    started = time.process_time()
    if recorder is not None:
        recorder.start()
    finished = await bench.train()
    if recorder is not None:
        recorder.stop()
    result = await bench.results()
    failures = [] if finished else [f"train_done not seen within {TRAIN_LIMIT_US} us"]
    return bench, result, failures, round(time.process_time() - started, 1)


def read_check(bench, result, failures):
    errors, bits = check_reads(bench, result)
    if any(errors):
        failures.append(f"PRBS-15 errors per lane at the trained codes {errors}")
    return sum(bits)


# CASES

@cocotb.test()
async def training_tt(dut):
    """Whole training from reset on the typical tables."""
    tables = typical(corner_tables())
    gate = GateRecorder(dut)
    bench, result, failures, cpu_s = await whole_training(dut, tables, recorder=gate)
    SHARED["training"] = (bench, result)
    SHARED["gate"] = gate
    failures += training_failures(bench, result, tables)
    bits = read_check(bench, result, failures)
    centring, figures = centring_failures(tables, result)
    report(dut, "training_tt", failures + centring, {
        "train_us": bench.train_us(), "status": f"0x{result['status']:04x}", "drv_pu": result["drv_pu"],
        "drv_pd": result["drv_pd"], "taps": result["taps"], "slip": result["slip"], "dly_code": result["dly_code"],
        **figures, "bits_checked": bits, "reads": bench.adapter.commands[pa.CMD_READ], "cpu_s": cpu_s})


@cocotb.test()
async def read_gap(dut):
    """Every gate opens at least 4 ns after the previous close, over the whole typical training."""
    if "training" not in SHARED:
        report(dut, "read_gap", ["the whole training did not run"], {})
    adapter = SHARED["training"][0].adapter
    failures = []
    if adapter.sequence_faults:
        failures.append(f"{adapter.sequence_faults} gate opens under 4 ns after a close")
    if adapter.late_reset_faults:
        failures.append(f"{adapter.late_reset_faults} gate opens within the retimer's late reset")
    closed = [[(window.open_ps, window.close_ps) for window in windows if window.close_ps is not None]
              for windows in adapter.windows]
    if not all(closed):
        failures.append("a byte had no closed gate window in the training")
    smallest = min(pa.smallest_gap(windows) for windows in closed)
    if smallest < pa.SEQUENCE_GAP_PS:
        failures.append(f"smallest gap {smallest:.0f} ps")
    report(dut, "read_gap", failures, {"windows": sum(len(windows) for windows in closed),
                                       "smallest_gap_ns": round(smallest / 1000, 2)})


@cocotb.test()
async def gate_words(dut):
    """The gate port on every clk_tx edge of the typical training against the windows that the burst engine asked
    for, both bytes."""
    if "gate" not in SHARED:
        report(dut, "gate_words", ["the whole training did not run"], {})
    recorder = SHARED["gate"]
    failures = []
    if recorder.off_edge:
        failures.append(f"{recorder.off_edge} gate changes off the clk_tx edges")
    unknown = sum(1 for _, bounds in recorder.requests if min(bounds) < 0)
    if unknown:
        failures.append(f"{unknown} requests with unknown bounds")
    expected = ts.gate_reference(recorder.requests, recorder.first_edge, recorder.last_edge)
    observed = ts.held_words(recorder.changes, recorder.first_edge, recorder.last_edge)
    result = ts.compare_gate(expected, observed)
    if not recorder.requests or not result["open_ui"]:
        failures.append("no gate window to compare")
    if result["mismatches"]:
        edge, want, got = result["first"]
        failures.append(f"{result['mismatches']} gate words differ, the first {edge} clk_tx cycles after the "
                        f"release: 0x{want:02x} expected, {got if got is None else hex(got)} seen")
    opens = {bounds[2 * byte] % 4 for _, bounds in recorder.requests for byte in range(2)}
    closes = {bounds[2 * byte + 1] % 4 for _, bounds in recorder.requests for byte in range(2)}
    report(dut, "gate_words", failures, {"windows": len(recorder.requests), "words": result["words"],
                                         "open_ui": result["open_ui"], "open_phases": len(opens),
                                         "close_phases": len(closes), "mismatches": result["mismatches"]})


@cocotb.test()
async def zq_missing_reference(dut):
    """No 240 ohm: ZQ is flagged, the drivers keep 32/32 and the trim step follows."""
    tables = typical(corner_tables())
    finished, result, failures = await zq_only(dut, tables, zq_reference_ohm=None)
    if not finished:
        failures.append("the sequence did not leave the ZQ step")
    if not flagged(result["status"], "zq"):
        failures.append(f"ZQ not flagged (status 0x{result['status']:04x})")
    if (result["drv_pu"], result["drv_pd"]) != (32, 32):
        failures.append(f"drv_pu/pd {result['drv_pu']}/{result['drv_pd']}, reset codes 32/32 expected")
    report(dut, "zq_missing_reference", failures, {"status": f"0x{result['status']:04x}",
                                                   "drv_pu": result["drv_pu"], "drv_pd": result["drv_pd"]})


async def zq_offset_case(dut, corner):
    """The largest comparator offset the design allows, both signs, against the result at zero offset."""
    name = f"zq_largest_offset_{corner}"
    tables = corner_tables()
    if corner not in tables:
        report(dut, name, [f"no {corner} tables"], {})
    tables = tables[corner]
    figures = {}
    failures = []
    runs = {}
    largest = largest_zq_offset(tables)
    for sign, offset in (("zero", None), ("plus", largest), ("minus", -largest)):
        extra = 0.0 if offset is None else offset - tables.zq.offset
        finished, result, health = await zq_only(dut, tables, zq_extra_offset=extra)
        runs[sign] = result
        figures[sign] = f"{result['drv_pu']}/{result['drv_pd']}"
        failures += [f"{sign}: {line}" for line in health]
        if not finished:
            failures.append(f"{sign}: the sequence did not leave the ZQ step")
        if flagged(result["status"], "zq"):
            failures.append(f"{sign}: ZQ flagged (status 0x{result['status']:04x})")
    for sign in ("plus", "minus"):
        for code in ("drv_pu", "drv_pd"):
            if abs(runs[sign][code] - runs["zero"][code]) > 1:
                failures.append(f"{sign}: {code} {runs[sign][code]} against {runs['zero'][code]} at zero offset")
    figures["nearest"] = "{}/{}".format(*leg_codes(tables))
    figures["offset_mv"] = round(largest * 1e3, 2)
    report(dut, name, failures, figures)


@cocotb.test()
async def zq_largest_offset_tt(dut):
    await zq_offset_case(dut, "tt")


@cocotb.test()
async def zq_largest_offset_ss(dut):
    await zq_offset_case(dut, "ss")


@cocotb.test()
async def zq_largest_offset_ff(dut):
    await zq_offset_case(dut, "ff")


@cocotb.test()
async def dead_strobe(dut):
    """No strobe edge ever passes: the gate step is flagged and the scan follows."""
    tables = typical(corner_tables())
    bench = Bench(dut, tables, strobe_dead=True)
    await bench.reset()
    went_on = await bench.until(lambda: bench.adapter.commands_read15 > 0, 40)
    result = await bench.results()
    failures = adapter_failures(bench.adapter)
    if not went_on:
        failures.append("no PRBS-15 read after the gate step")
    if not flagged(result["status"], "gate"):
        failures.append(f"gate step not flagged (status 0x{result['status']:04x})")
    if sum(bench.adapter.rck_cycles):
        failures.append(f"{sum(bench.adapter.rck_cycles)} rck cycles with a dead strobe")
    report(dut, "dead_strobe", failures, {"status": f"0x{result['status']:04x}",
                                          "gate_offset": result["gate_offset"]})


@cocotb.test()
async def no_tap_passes(dut):
    """A second post-cursor as large as the main cursor: no tap setting passes and the DFE step is flagged."""
    bench, result, failures, cpu_s = await whole_training(dut, closed_eye(typical(corner_tables())))
    failures += adapter_failures(bench.adapter)
    if not flagged(result["status"], "dfe"):
        failures.append(f"DFE step not flagged (status 0x{result['status']:04x})")
    for step in ("trim", "gate"):
        if flagged(result["status"], step):
            failures.append(f"{step} step flagged, which the channel does not touch")
    blocked = sum(1 for errors in result["dfe_errors"] if min(errors) > 0)
    report(dut, "no_tap_passes", failures, {"status": f"0x{result['status']:04x}", "lanes_without_a_tap": blocked,
                                            "train_us": bench.train_us(), "cpu_s": cpu_s})


@cocotb.test()
async def bit_slip_one_ui(dut):
    """Byte 1 a whole UI late: its bit slip moves by one from the known-start burst and reads stay clean."""
    tables = typical(corner_tables())
    bench, result, failures, cpu_s = await whole_training(dut, tables, skew=one_ui_late())
    failures += training_failures(bench, result, tables)
    if "training" in SHARED:
        reference = SHARED["training"][1]["slip"]
        expected = reference[1] - reference[0] + 1
    else:
        failures.append("no whole training on the same tables to compare slips with")
        expected = None
    moved = result["slip"][1] - result["slip"][0]
    if expected is not None and moved != expected:
        failures.append(f"slip of byte 1 less byte 0 is {moved}, {expected} expected")
    bits = read_check(bench, result, failures)
    report(dut, "bit_slip_one_ui", failures, {"slip": result["slip"], "dly_code": result["dly_code"],
                                              "bits_checked": bits, "status": f"0x{result['status']:04x}",
                                              "cpu_s": cpu_s})


async def centring_case(dut, name, corner, skew=None):
    """Whole training at a corner: clean reads and a delay code centred on the model's 1e-12 windows."""
    tables = corner_tables()
    if corner not in tables:
        report(dut, name, [f"no {corner} tables"], {})
    tables = tables[corner]
    bench, result, failures, cpu_s = await whole_training(dut, tables, skew=skew)
    failures += training_failures(bench, result, tables)
    bits = read_check(bench, result, failures)
    centring, figures = centring_failures(tables, result, skew)
    report(dut, name, failures + centring, {"dly_code": result["dly_code"], "slip": result["slip"], **figures,
                                            "train_us": bench.train_us(), "bits_checked": bits, "cpu_s": cpu_s})


@cocotb.test()
async def delay_centring_ss(dut):
    await centring_case(dut, "delay_centring_ss", "ss")


@cocotb.test()
async def delay_centring_ff(dut):
    await centring_case(dut, "delay_centring_ff", "ff")


@cocotb.test()
async def delay_floor_ss(dut):
    """The eye that the scan finds reaches below code 0 with the chosen taps: the next eye up is centred."""
    await centring_case(dut, "delay_floor_ss", "ss", skew=all_late(FLOOR_SHIFT_S))


# DFE RECORD
# The fixture acts on the DFE sweep's reads only. A tap it answers as tap 4 reads with tap 4's thresholds, which
# pass on every lane at tt, and an inverted read fails every checked decision.

def inverted(*taps):
    return {tap: "invert" for tap in taps}


def borrowed(*taps):
    return {tap: 4 for tap in taps}


# Each case's fixture sits on lanes of its own, so one training at tt serves the three cases.
RECORD_FAULTS = {
    5: inverted(6), 9: {4: "flip_once"},
    3: {**borrowed(0, 1, 2, 3), **inverted(4, 5, 6, 7)},
    11: {**inverted(0, 3, 4, 7), **borrowed(1, 2, 5, 6)},
    12: {**inverted(0, 1, 2, 3, 4), **borrowed(5, 6, 7)},
    2: {**inverted(0, 1, 2, 3, 4, 5, 6), **borrowed(7)},
}


async def record_training(dut):
    """The whole training with every record fixture, run by the first record case and kept for the others."""
    if "record" in SHARED:
        bench, result, failures, _ = SHARED["record"]
        return bench, result, list(failures), "shared"
    bench, result, failures, cpu_s = await whole_training(dut, typical(corner_tables()), tap_faults=RECORD_FAULTS)
    failures += adapter_failures(bench.adapter) + record_failures(result)
    flags = status_flags(result["status"])
    for step in STEP:
        if flags["fail"][step] or flags["timeout"][step]:
            failures.append(f"{step} step flagged (status 0x{result['status']:04x})")
    edge = any(expected_pick(counts)[1] for counts in result["dfe_errors"])
    if flags["dfe_edge"] != edge:
        failures.append(f"DFE edge flag {flags['dfe_edge']}, {edge} expected from the record")
    SHARED["record"] = (bench, result, list(failures), cpu_s)
    return bench, result, failures, cpu_s


async def record_case(dut, name, expected):
    """The record, pick and edge of each lane of one case, from the shared training.

    expected maps a lane to its record, tap and edge flag.
    """
    bench, result, failures, cpu_s = await record_training(dut)
    for lane, (record, tap, at_end) in expected.items():
        counts = result["dfe_errors"][lane]
        if counts != record:
            failures.append(f"lane {lane}: record {counts}, {record} expected")
        if result["taps"][lane] != tap:
            failures.append(f"lane {lane}: tap {result['taps'][lane]}, {tap} expected")
        if expected_pick(counts)[1] != at_end:
            failures.append(f"lane {lane}: edge {not at_end} from the record, {at_end} expected")
    report(dut, name, failures, {"status": f"0x{result['status']:04x}", "taps": result["taps"],
                                 **{f"record_{lane}": result["dfe_errors"][lane] for lane in expected},
                                 "train_us": bench.train_us(), "cpu_s": cpu_s})


@cocotb.test()
async def dfe_counts_saturate(dut):
    """An inverted tap keeps 15 however many errors its reads make, and one flipped decision keeps a small count."""
    bench, result, failures, cpu_s = await record_training(dut)
    saturated = result["dfe_errors"][5][6]
    small = result["dfe_errors"][9][4]
    if saturated != registers.DFE_SATURATED:
        failures.append(f"lane 5 tap 6: count {saturated} after 12 inverted reads, "
                        f"{registers.DFE_SATURATED} expected")
    # the checker counts one to three syndrome ones for one flipped decision, fewer near the window's ends
    if not 1 <= small <= 3:
        failures.append(f"lane 9 tap 4: count {small} after one flipped decision, 1 to 3 expected")
    report(dut, "dfe_counts_saturate", failures, {"status": f"0x{result['status']:04x}", "taps": result["taps"],
                                                  "record_5": result["dfe_errors"][5],
                                                  "record_9": result["dfe_errors"][9], "cpu_s": cpu_s})


@cocotb.test()
async def dfe_range_at_tap0(dut):
    """Lane 3 clean at taps 0 to 3 is flagged and takes tap 1; lane 11 clean at 1..2 and 5..6 takes the first run."""
    await record_case(dut, "dfe_range_at_tap0", {
        3: ([0, 0, 0, 0, 15, 15, 15, 15], 1, True),
        11: ([15, 0, 0, 15, 15, 0, 0, 15], 1, False),
    })


@cocotb.test()
async def dfe_range_at_tap7(dut):
    """Lane 12 clean at taps 5 to 7 is flagged and takes tap 6; lane 2 clean at tap 7 alone takes tap 7."""
    await record_case(dut, "dfe_range_at_tap7", {
        12: ([15, 15, 15, 15, 15, 0, 0, 0], 6, True),
        2: ([15, 15, 15, 15, 15, 15, 15, 0], 7, True),
    })


@cocotb.test()
async def dfe_timeout(dut):
    """The DFE step runs out of time after three taps: flagged, every tap back at 2, the three recorded taps in
    their own fields with the counts of the whole training, and the taps not reached reading 0."""
    tables = typical(corner_tables())
    bench = Bench(dut, tables)
    await bench.reset()
    started = time.process_time()
    sequencer = dut.dut.u_train
    failures = []
    reached = await bench.until(lambda: bench.adapter.read_int(sequencer.dfe_recorded) == 0b111, TRAIN_LIMIT_US,
                                poll_cycles=1)
    if reached:
        # the step's timer runs out here, as a shorter DFE budget would make it do in a longer sweep
        sequencer.timer.value = 0
    else:
        failures.append("the DFE sweep never recorded its third tap")
    finished = await bench.train()
    result = await bench.results()
    failures += adapter_failures(bench.adapter)
    if not finished:
        failures.append(f"train_done not seen within {TRAIN_LIMIT_US} us")
    flags = status_flags(result["status"])
    if not flags["timeout"]["dfe"]:
        failures.append(f"DFE time-out not flagged (status 0x{result['status']:04x})")
    for step in STEP:
        if flags["fail"][step] or (step != "dfe" and flags["timeout"][step]):
            failures.append(f"{step} step flagged (status 0x{result['status']:04x})")
    if result["taps"] != [2] * pa.LANES:
        failures.append(f"taps {result['taps']} after the time-out, 2 expected on every lane")
    if "training" in SHARED:
        whole = SHARED["training"][1]["dfe_errors"]
        for lane, counts in enumerate(result["dfe_errors"]):
            expected = whole[lane][:3] + [0] * 5
            if counts != expected:
                failures.append(f"lane {lane}: record {counts}, {expected} expected")
    else:
        failures.append("no whole training on the same tables to compare the record with")
    report(dut, "dfe_timeout", failures, {"status": f"0x{result['status']:04x}", "record_0": result["dfe_errors"][0],
                                          "train_us": bench.train_us(),
                                          "cpu_s": round(time.process_time() - started, 1)})


# WRITE PATH
# Control register values, each held for some core cycles.
WRITE_STEPS = (
    (0, 3),
    (ts.ENABLE | ts.RESTART, 12),
    (0, 3),
    (ts.ENABLE, 8),
    (ts.ENABLE | ts.RESTART, 4),
    (ts.ENABLE | ts.ORDER15 | ts.RESTART, 10),
    (ts.ORDER15, 3),
)
WRITE_PORTS = ("tx_nib",)


async def quiet_reset(dut):
    """Reset with the inputs held low and no adapter; the training that starts from reset runs unanswered."""
    dut.rst_n.value = 0
    for name in ("reg_addr", "reg_wdata", "reg_wr", "zq_cmp", "rx_static", "rck", "rx_nib"):
        getattr(dut, name).value = 0
    await Timer(4 * pa.CORE_PS, "ps")
    await FallingEdge(dut.clk_core)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk_core)


def port_streams(samples, start_ps, cycles):
    """Each lane's bits from the samples of the 4 * cycles clk_tx edges after the core edge at start_ps."""
    by_edge = {round((when - start_ps) / pa.TX_PS): text for when, text in samples}
    missing = [edge for edge in range(1, 4 * cycles + 1) if edge not in by_edge]
    if missing:
        raise ts.StreamError(f"{len(missing)} clk_tx edges not sampled, the first {missing[0]}")
    return ts.lane_streams([by_edge[edge] for edge in range(1, 4 * cycles + 1)])


@cocotb.test()
async def write_prbs(dut):
    """Every lane of tx_nib bit by bit against its PRBS, from reset, over restarts, both orders and a pause of
    write_enable, during which it sends zeros."""
    await quiet_reset(dut)
    await RisingEdge(dut.clk_core)
    start_ps = pa.Adapter.now_ps()
    recorder = PortRecorder(dut, WRITE_PORTS)
    recorder.start()
    writes = []
    for value, hold in WRITE_STEPS:
        taken = await registers.write(dut, registers.CONTROL, value)
        writes.append((round((taken - start_ps) / pa.CORE_PS), value))
        for _ in range(hold):
            await RisingEdge(dut.clk_core)
    await RisingEdge(dut.clk_core)
    cycles = round((pa.Adapter.now_ps() - start_ps) / pa.CORE_PS)
    await FallingEdge(dut.clk_core)
    recorder.stop()

    schedule = ts.source_cycles(writes, cycles)
    expected, from_prbs, counts = ts.write_reference(schedule)
    failures = []
    figures = {"cycles": cycles, "restarts": counts["restarts"], "prbs7_bits": counts[7] * ts.LANES,
               "prbs15_bits": counts[15] * ts.LANES, "zero_bits": counts["zeros"] * ts.LANES}
    if not counts[7] or not counts[15] or not counts["zeros"]:
        failures.append("the steps send no PRBS-7, no PRBS-15 or no zeros")
    for name in WRITE_PORTS:
        result = ts.compare_streams(expected, port_streams(recorder.samples[name], start_ps, cycles), from_prbs)
        SUMMARY["unknown_outputs"] += result["unknown"]
        if not result["prbs_bits"] or not result["zero_bits"]:
            failures.append(f"{name}: nothing compared")
        if result["mismatches"]:
            lane, ui, want, got = result["first"]
            failures.append(f"{name}: {result['mismatches']} bits differ, the first on lane {lane} at UI {ui % 16} "
                            f"of core cycle {ui // 16}: {want} expected, {got} seen")
        figures[f"{name}_bits"] = result["bits"]
        figures[f"{name}_mismatches"] = result["mismatches"]
    write_summary()
    report(dut, "write_prbs", failures, figures)
