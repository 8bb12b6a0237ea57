#!/usr/bin/env python3
"""Run the RTL unit checks and the behavioural training runs in Icarus."""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tb.dram import prbs  # noqa: E402

CASES = [(7, 0), (7, 9), (7, 15), (15, 0), (15, 6), (15, 15)]
UNITS = ["prbs_gen", "prbs_check", "rx_fifo", "zq_sar", "tx_phase", "tx_gearbox", "gate_gen"]


def seed(order, lane):
    return lane + 1 if order == 7 else (0x1D2B + 0x0101 * lane) & 0x7FFF


TRIALS = [("normal", []), ("no_reference", []), ("no_strobe", []), ("scan_timeout", ["-DSHORT_SCAN"])]


def simulate(work, name, bench, sources, defines=(), plusargs=()):
    """Build and run one bench; return its failures, or None when it did not report."""
    image = work / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        print(f"{name}: build failed", file=sys.stderr)
        return None
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work,
                         timeout=900)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL") or re.match(r"^(train_us|reads|shortest_gate_gap_ps|status) = ", line):
            print(f"{name}: {line}")
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or failures is None:
        sys.stderr.write(run.stdout[-2000:] + run.stderr)
        print(f"{name}: simulation did not report", file=sys.stderr)
        return None
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.M)
    if checks is not None:
        print(f"{name}: checks = {checks.group(1)}")
    print(f"{name}: failures = {failures.group(1)}")
    return int(failures.group(1))


def main():
    with tempfile.TemporaryDirectory() as work:
        work = pathlib.Path(work)
        with open(work / "rtl_units_prbs.txt", "w") as vectors:
            for order, lane in CASES:
                value = sum(int(bit) << index for index, bit in enumerate(prbs(order, 64, seed(order, lane))))
                vectors.write(f"{order} {lane} {value:016x}\n")
        bench = ROOT / "tb" / "logic"
        results = [simulate(work, "units", bench / "rtl_units_tb.sv",
                            [ROOT / "rtl" / f"{name}.sv" for name in UNITS])]
        listing = [line.strip() for line in (ROOT / "rtl" / "files.f").read_text().splitlines() if line.strip()]
        for trial, defines in TRIALS:
            results.append(simulate(work, f"train_{trial}", bench / "rtl_train_tb.sv",
                                    [ROOT / name for name in listing], defines, [f"+trial={trial}"]))
    if any(result is None for result in results):
        return 2
    total = sum(results)
    print(f"failures = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
