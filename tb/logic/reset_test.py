#!/usr/bin/env python3
"""Build and run the dq_ctrl reset test in Icarus and print its figure."""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]


def sources():
    listing = ROOT / "rtl" / "files.f"
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    if not names:
        raise RuntimeError("rtl/files.f lists no source")
    return [str(ROOT / name) for name in names]


def main():
    with tempfile.TemporaryDirectory() as work:
        image = pathlib.Path(work) / "reset.vvp"
        build = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "logic" / "reset_tb.sv"), *sources()],
            capture_output=True, text=True)
        if build.returncode != 0:
            sys.stderr.write(build.stdout + build.stderr)
            print("reset test: build failed", file=sys.stderr)
            return 2
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    samples = re.search(r"^samples = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or found is None or samples is None or int(samples.group(1)) == 0:
        sys.stderr.write(run.stdout + run.stderr)
        print("reset test: simulation did not report", file=sys.stderr)
        return 2
    print(f"samples = {samples.group(1)}")
    print(f"unknown_outputs = {found.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
