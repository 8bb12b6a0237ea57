from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

LANES = 16
BYTES = 2
TAPS = 8
TAPS_PER_REGISTER = 4
DFE_SATURATED = 15

CONTROL = 0x00
STATUS = 0x04
TRAIN_CYCLES = 0x05
DRIVER = 0x06
ZQ_PULL_DOWN = 0x07
ZQ_PULL_UP = 0x08
RX_TRIM = 0x09
GATE_OFFSET = 0x0A
DELAY = 0x0C
VREF_BASE = 0x0D
SLIP = 0x0E
TAP = 0x10
SLICER_TRIM = 0x20
DFE_ERRORS = 0x40

OUTPUTS = ("reg_rdata", "train_busy", "train_done", "zq_pu", "zq_pd", "zq_phase", "zq_swap", "zq_clk", "drv_pu",
           "drv_pd", "slc_trim", "slc_cal", "cal_sel", "vref_hi", "vref_lo", "dly_code", "rx_trim", "rx_cal",
           "gate", "tx_nib", "tx_post", "dram_cmd", "dram_pat")


UNKNOWN = {"bits": 0, "registers": []}


async def read(dut, address):
    """One register through reg_addr and reg_rdata, which answers one core cycle late.

    Unknown bits read as ones and are counted, so that a checked field with an X cannot pass.
    """
    await FallingEdge(dut.clk_core)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk_core)
    await FallingEdge(dut.clk_core)
    text = str(dut.reg_rdata.value)
    unknown = sum(1 for char in text if char not in "01")
    if unknown:
        UNKNOWN["bits"] += unknown
        UNKNOWN["registers"].append(address)
    return int("".join(char if char in "01" else "1" for char in text), 2)


async def write(dut, address, value):
    """One register write, taken on the next rising clk_core edge; returns that edge's time in ps."""
    await FallingEdge(dut.clk_core)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_wr.value = 1
    await RisingEdge(dut.clk_core)
    taken = get_sim_time("fs") / 1000.0
    await FallingEdge(dut.clk_core)
    dut.reg_wr.value = 0
    return taken


def fields(value, width, count):
    return [(value >> (width * index)) & ((1 << width) - 1) for index in range(count)]


async def results(dut):
    """Trained codes, flags and per-tap errors as the register file shows them."""
    driver = await read(dut, DRIVER)
    zq_down = await read(dut, ZQ_PULL_DOWN)
    zq_up = await read(dut, ZQ_PULL_UP)
    result = {
        "status": await read(dut, STATUS),
        "train_cycles": await read(dut, TRAIN_CYCLES),
        "drv_pu": driver >> 6 & 0x3F,
        "drv_pd": driver & 0x3F,
        "zq_codes": {"pd_swap0": zq_down & 0x3F, "pd_swap1": zq_down >> 6 & 0x3F,
                     "pu_swap0": zq_up & 0x3F, "pu_swap1": zq_up >> 6 & 0x3F},
        "rx_trim": fields(await read(dut, RX_TRIM), 5, BYTES),
        "gate_offset": [await read(dut, GATE_OFFSET + byte) for byte in range(BYTES)],
        "dly_code": fields(await read(dut, DELAY), 8, BYTES),
        "vref_base": fields(await read(dut, VREF_BASE), 6, BYTES),
        "slip": fields(await read(dut, SLIP), 4, BYTES),
        "taps": [await read(dut, TAP + lane) for lane in range(LANES)],
    }
    trims = []
    for lane in range(LANES):
        even = await read(dut, SLICER_TRIM + 2 * lane)
        odd = await read(dut, SLICER_TRIM + 2 * lane + 1)
        trims.append(fields(even, 6, 2) + fields(odd, 6, 2))
    result["slc_trim"] = trims
    errors = []
    for lane in range(LANES):
        counts = []
        for half in range(TAPS // TAPS_PER_REGISTER):
            counts += fields(await read(dut, DFE_ERRORS + 2 * lane + half), 4, TAPS_PER_REGISTER)
        errors.append(counts)
    result["dfe_errors"] = errors
    return result
