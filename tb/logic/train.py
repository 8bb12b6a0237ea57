#!/usr/bin/env python3
import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = ROOT / "tb" / "logic"
sys.path.insert(0, str(ROOT))

from model import tables as model_tables  # noqa: E402
from tb.logic import run  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one whole training of the logic on the model.")
    parser.add_argument("--tables", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--zq-extra-offset", type=float, default=0.0, help="volts added to the comparator offset")
    parser.add_argument("--zq-only", action="store_true", help="stop after the ZQ step")
    parser.add_argument("--raw-sigma", type=float, default=0.0, help="raw slicer and receiver offset spread, V")
    parser.add_argument("--build-dir", type=Path, default=ROOT / "build" / "logic")
    args = parser.parse_args(argv)

    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        print(f"cocotb runner missing: {error}", file=sys.stderr)
        return 2

    try:
        model_tables.load(args.tables)
    except model_tables.TableError as error:
        print(f"training cannot run: {error}", file=sys.stderr)
        return 1

    # corners run side by side, so each call builds in its own folder
    args.build_dir.mkdir(parents=True, exist_ok=True)
    build_dir = Path(tempfile.mkdtemp(prefix="train_", dir=args.build_dir))
    out = args.out.resolve()
    if out.exists():
        out.unlink()
    try:
        runner = get_runner("icarus")
        run.build(runner, run.rtl_sources() + [HERE / "tb_top.sv"], "tb_top", build_dir, build_dir / "build.log")
        settings = {"tables": str(args.tables.resolve()), "out": str(out), "zq_extra_offset": args.zq_extra_offset,
                    "zq_only": args.zq_only, "raw_sigma": args.raw_sigma}
        outcome = run.run_module(runner, "train_case", "tb_top", build_dir, build_dir / "results.xml",
                                 {"LOGIC_TRAIN": json.dumps(settings)}, build_dir / "run.log")
    except run.BenchError as error:
        print(f"training cannot run: {error}", file=sys.stderr)
        return 1
    if not out.exists() or not all(outcome.values()):
        print(f"training did not finish; see {build_dir / 'run.log'}", file=sys.stderr)
        return 1

    result = json.loads(out.read_text())
    if result["train_us"] is not None:
        print(f"train_us = {result['train_us']}")
    print(f"status = {result['status']}")
    print(f"drv_pu = {result['drv_pu']}")
    print(f"drv_pd = {result['drv_pd']}")
    print(f"zq_accepted = {int(result['zq_accepted'])}")
    print(f"cpu_s = {run.cpu_seconds():.1f}")
    shutil.rmtree(build_dir, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
