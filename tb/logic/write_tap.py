import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from tb.logic import registers
from tb.logic.bench import Bench, corner_tables, report, typical

CONTROL = 0x00
WRITE_POST = 0x0F
WRITE_ON_RESTART = 0b1010  # write PRBS-7 on the transmit nibbles, restarted
NIBBLES = 64               # transmit cycles checked at each setting


def post_failures(label, nibbles, posts, enables):
    """tx_post against tx_nib, cycle by cycle: with a byte's tap on, each bit is the one before it in time
    inverted (bit 0 follows bit 3 of the nibble before); with it off, the nibble itself."""
    failures = []
    for lane in range(registers.LANES):
        tap = enables >> (lane // 8) & 1
        for cycle in range(1, len(nibbles)):
            nibble = nibbles[cycle] >> 4 * lane & 0xF
            earlier = nibbles[cycle - 1] >> 4 * lane & 0xF
            post = posts[cycle] >> 4 * lane & 0xF
            expected = (~((nibble << 1) | (earlier >> 3)) & 0xF) if tap else nibble
            if post != expected:
                failures.append(f"{label}: lane {lane} cycle {cycle}: tx_post {post:04b}, expected {expected:04b} "
                                f"after tx_nib {earlier:04b} then {nibble:04b}")
                break
    return failures


async def sample_streams(dut):
    nibbles, posts = [], []
    for _ in range(NIBBLES):
        await RisingEdge(dut.clk_tx)
        await ReadOnly()
        nibbles.append(int(dut.tx_nib.value))
        posts.append(int(dut.tx_post.value))
    return nibbles, posts


@cocotb.test()
async def write_post_stream(dut):
    """The tap leg's stream beside the write nibbles, with the tap on for both bytes, off, and on for one."""
    bench = Bench(dut, typical(corner_tables()))
    await bench.reset()
    failures = []
    reset_value = await registers.read(dut, WRITE_POST)
    if reset_value != 0b11:
        failures.append(f"register 0x0f reads {reset_value:#x} after reset, not 0x3")
    await registers.write(dut, CONTROL, WRITE_ON_RESTART)
    toggles = 0
    for enables in (0b11, 0b00, 0b01, 0b10):
        await registers.write(dut, WRITE_POST, enables)
        await FallingEdge(dut.clk_core)
        nibbles, posts = await sample_streams(dut)
        toggles += sum(bin(a ^ b).count("1") for a, b in zip(nibbles, nibbles[1:]))
        failures += post_failures(f"taps {enables:02b}", nibbles, posts, enables)
        readback = await registers.read(dut, WRITE_POST)
        if readback != enables:
            failures.append(f"register 0x0f reads {readback:#x} after a write of {enables:#x}")
    # every lane toggles about half its bits, so a stream stuck at zero cannot pass
    if toggles < registers.LANES * 4 * NIBBLES:
        failures.append(f"only {toggles} bit changes on tx_nib over {4 * NIBBLES} cycles")
    report(dut, "write_post_stream", failures, {"toggles": toggles})
