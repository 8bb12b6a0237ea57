#!/usr/bin/env python3
"""PRBS checker cases on the RTL read path in Icarus, each judged against the checker it replaced."""

import dataclasses
import pathlib
import random
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tb.dram import prbs  # noqa: E402

SOURCES = ["rtl/rx_fifo.sv", "rtl/prbs_check.sv", "rtl/burst_engine.sv", "tb/logic/checker_tb.sv"]
DECISIONS = 80
READ_NIBBLES = 19
LANES = 16
TAPS = {7: (6, 7), 15: (14, 15)}
SCAN = (8, 56)          # self-seeded PRBS-15 window of the scan and the re-centring walk
SATURATED = 255


def prbs7_seed(lane):
    return lane + 1


def prbs15_seed(lane):
    return (0x1D2B + 0x0101 * lane) & 0x7FFF


def sequence(order, lane, count):
    seed = prbs15_seed(lane) if order == 15 else prbs7_seed(lane)
    return [int(bit) for bit in prbs(order, count, seed)]


@dataclasses.dataclass
class Case:
    name: str
    order: int
    seeded: bool
    starts: tuple            # window start of byte 0 and byte 1
    length: int
    slips: tuple = (0, 0)    # decision of each byte at which its PRBS starts
    edits: dict = dataclasses.field(default_factory=dict)   # lane: ("flip", decisions) or ("stuck", level)
    kind: int = 0            # 0 READ, 1 gate window with ones counts
    expected: int = READ_NIBBLES
    sent: int = READ_NIBBLES
    phase_ps: float = 100.0
    fails: tuple = ()        # lanes that must fail, every other lane must pass
    counts: tuple = (0, SATURATED)   # range of the count of every failing lane


CASES = [
    Case("prbs15_self_clean", 15, False, (8, 8), 56, slips=(3, 8)),
    Case("prbs15_self_single", 15, False, (8, 8), 56, edits={3: ("flip", [40])}, fails=(3,), counts=(3, 3)),
    Case("prbs15_self_single_window_end", 15, False, (8, 8), 56, edits={11: ("flip", [58])}, fails=(11,),
         counts=(1, 1), phase_ps=420.0),
    Case("prbs15_self_single_seed_bits", 15, False, (8, 8), 56, edits={6: ("flip", [12])}, fails=(6,),
         counts=(2, 2)),
    Case("prbs15_self_burst", 15, False, (8, 8), 56, edits={9: ("flip", [30, 31, 32, 33, 34])}, fails=(9,),
         counts=(3, 15), phase_ps=260.0),
    Case("prbs15_self_burst_two_lanes", 15, False, (3, 5), 64, slips=(3, 5),
         edits={0: ("flip", [20, 21, 22]), 12: ("flip", [50, 52, 66])}, fails=(0, 12), counts=(3, 9)),
    Case("prbs7_seeded_clean", 7, True, (5, 5), 64, slips=(5, 5)),
    Case("prbs7_seeded_clean_byte_skew", 7, True, (4, 9), 64, slips=(4, 9), phase_ps=600.0),
    Case("prbs7_seeded_single", 7, True, (5, 5), 64, slips=(5, 5), edits={6: ("flip", [44])}, fails=(6,),
         counts=(3, 3)),
    Case("prbs7_seeded_single_anchor", 7, True, (5, 5), 64, slips=(5, 5), edits={1: ("flip", [18])}, fails=(1,),
         counts=(SATURATED, SATURATED)),
    Case("prbs7_seeded_burst", 7, True, (12, 12), 64, slips=(12, 12), edits={14: ("flip", [60, 61, 62])},
         fails=(14,), counts=(3, 9)),
    Case("prbs7_seeded_early", 7, True, (5, 5), 64, slips=(6, 6), fails=tuple(range(LANES)),
         counts=(SATURATED, SATURATED)),
    Case("prbs7_seeded_late", 7, True, (7, 7), 64, slips=(6, 6), fails=tuple(range(LANES)),
         counts=(SATURATED, SATURATED)),
    Case("prbs7_self_single", 7, False, (8, 8), 56, edits={4: ("flip", [33])}, fails=(4,), counts=(3, 3)),
    Case("prbs7_self_burst", 7, False, (8, 8), 56, edits={13: ("flip", [45, 46])}, fails=(13,), counts=(2, 6)),
    Case("stuck_low_self", 15, False, (8, 8), 56, edits={2: ("stuck", 0)}, fails=(2,),
         counts=(SATURATED, SATURATED)),
    Case("stuck_low_seeded", 7, True, (5, 5), 64, slips=(5, 5), edits={10: ("stuck", 0)}, fails=(10,),
         counts=(SATURATED, SATURATED)),
    Case("stuck_high_self", 15, False, (8, 8), 56, edits={5: ("stuck", 1)}, fails=(5,), counts=(41, 41)),
    Case("stuck_high_seeded", 7, True, (5, 5), 64, slips=(5, 5), edits={15: ("stuck", 1)}, fails=(15,),
         counts=(57, SATURATED)),
    Case("short_read", 15, False, (8, 8), 56, sent=12, fails=(), phase_ps=350.0),
    Case("ones_counts", 15, False, (0, 0), 0, kind=1, expected=16, sent=17, phase_ps=200.0),
]
CASE_NAMES = [f"checker_{case.name}" for case in CASES]


# STREAMS

def streams(case, rng):
    """Decisions of every lane: random bits before each byte's slip, then the lane's PRBS."""
    lanes = []
    for lane in range(LANES):
        slip = case.slips[lane // 8]
        bits = [rng.randint(0, 1) for _ in range(DECISIONS)]
        if case.kind == 0:
            bits[slip:] = sequence(case.order, lane, DECISIONS - slip)
        edit = case.edits.get(lane)
        if edit and edit[0] == "flip":
            for decision in edit[1]:
                bits[decision] ^= 1
        elif edit and edit[0] == "stuck":
            bits = [edit[1]] * DECISIONS
        lanes.append(bits)
    return lanes


# REFERENCE MODELS

def replaced_checker(bits, order, seeded, start, length, received, lane):
    """Errors of the checker that walked every bit against its prediction: zero exactly when it passed."""
    end = min(start + length, 4 * received)
    errors = 0
    if seeded:
        expected = sequence(order, lane, length)
        for position in range(start, end):
            errors += bits[position] != expected[position - start]
        return errors
    if start + order > end:
        return 0
    state = bits[start:start + order]
    first, second = TAPS[order]
    for position in range(start + order, end):
        predicted = state[-first] ^ state[-second]
        errors += bits[position] != predicted or not any(state)
        state = state[1:] + [predicted]
    return errors


def syndrome_checker(bits, order, seeded, start, length, received, lane):
    """Count of the syndrome checker: syndrome ones, saturated if the anchor word does not pass."""
    end = start + length
    first, second = TAPS[order]
    ones = sum(bits[position] ^ bits[position - first] ^ bits[position - second]
               for position in range(start + order, min(end, 4 * received)))
    reaches = start < 16 and end >= 31
    watch = length > 0 and (seeded or reaches)
    seen = reaches and received >= 8
    if seeded:
        good = seen and order == 7 and bits[16:23] == sequence(7, lane, 23 - start)[16 - start:]
    else:
        good = seen and any(bits[16:31])
    count = min(ones, SATURATED)
    return SATURATED if watch and not good else count


def checked_bits(case, byte, received):
    start = case.starts[byte]
    first = start if case.seeded else start + case.order
    return max(0, min(start + case.length, 4 * received) - first) if case.kind == 0 else 0


# RUN

def vector_lines(case, lanes):
    fields = [case.name, case.kind, case.order, int(case.seeded), *case.starts, case.length, case.expected, case.sent,
              case.phase_ps]
    lines = [" ".join(str(field) for field in fields)]
    for bits in lanes:
        lines.append(f"{sum(bit << index for index, bit in enumerate(bits)):020x}")
    return lines


def simulate(work, vectors):
    (work / "checker_vectors.txt").write_text("\n".join(vectors) + "\n")
    image = work / "checker.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / name) for name in SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"checker bench did not build: {build.stderr.strip()[-600:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"checker bench stopped: {run.stderr.strip()[-600:]}")
    results = {}
    for line in run.stdout.splitlines():
        found = re.fullmatch(r"result (\w+) nibbles (\d+) (\d+) checked (\d+) (\d+) errors((?: \d+){16}) "
                             r"even((?: \d+){16}) odd((?: \d+){16})", line)
        if found:
            name = found.group(1)
            results[name] = {"nibbles": (int(found.group(2)), int(found.group(3))),
                             "checked": (int(found.group(4)), int(found.group(5))),
                             "errors": [int(value) for value in found.group(6).split()],
                             "even": [int(value) for value in found.group(7).split()],
                             "odd": [int(value) for value in found.group(8).split()]}
        elif not re.fullmatch(r"cases = \d+", line) and not re.search(r": \$finish called at \d+", line):
            raise RuntimeError(f"checker bench printed an unexpected line: {line}")
    return results


def judge(case, lanes, result):
    """Failures of one case against both checkers' models and its stated outcome."""
    failures = []
    if result is None:
        return ["no result"]
    received = min(case.sent, 31)
    if result["nibbles"] != (received, received):
        failures.append(f"nibbles {result['nibbles']}, {received} sent")
    checked = tuple(checked_bits(case, byte, received) for byte in range(2))
    if result["checked"] != checked:
        failures.append(f"checked {result['checked']}, {checked} expected")
    if case.kind == 1:
        for lane, bits in enumerate(lanes):
            even, odd = sum(bits[0:64:2]), sum(bits[1:64:2])
            if (result["even"][lane], result["odd"][lane]) != (even, odd):
                failures.append(f"lane {lane}: ones {result['even'][lane]}/{result['odd'][lane]}, "
                                f"{even}/{odd} expected")
            if (result["even"][lane] > 16) != (even > 16) or (result["odd"][lane] > 16) != (odd > 16):
                failures.append(f"lane {lane}: trim decision differs")
        return failures
    for lane, bits in enumerate(lanes):
        start = case.starts[lane // 8]
        got = result["errors"][lane]
        model = syndrome_checker(bits, case.order, case.seeded, start, case.length, received, lane)
        old = replaced_checker(bits, case.order, case.seeded, start, case.length, received, lane)
        if got != model:
            failures.append(f"lane {lane}: count {got}, model {model}")
        if (got == 0) != (old == 0):
            failures.append(f"lane {lane}: count {got} where the replaced checker counted {old}")
        if lane in case.fails:
            if not case.counts[0] <= got <= case.counts[1]:
                failures.append(f"lane {lane}: count {got} outside {case.counts[0]} to {case.counts[1]}")
        elif got != 0:
            failures.append(f"lane {lane}: count {got} on a lane that must pass")
    return failures


def main():
    rng = random.Random(20261221)
    built = [(case, streams(case, rng)) for case in CASES]
    vectors = [line for case, lanes in built for line in vector_lines(case, lanes)]
    with tempfile.TemporaryDirectory() as work:
        try:
            results = simulate(pathlib.Path(work), vectors)
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            print(f"checker bench cannot run: {error}", file=sys.stderr)
            return 2
    total = 0
    for case, lanes in built:
        failures = judge(case, lanes, results.get(case.name))
        total += bool(failures)
        for failure in failures:
            print(f"checker_{case.name}: {failure}", file=sys.stderr)
        print(f"case checker_{case.name}: {'FAIL' if failures else 'pass'}")
    print(f"failures = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
