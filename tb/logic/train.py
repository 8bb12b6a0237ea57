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


SIMULATION = "sim.vvp"


def compile_logic(runner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    run.build(runner, run.rtl_sources() + [HERE / "tb_top.sv"], "tb_top", folder, folder / "build.log")
    if not (folder / SIMULATION).is_file():
        raise run.BenchError(f"the build wrote no {SIMULATION}; see {folder / 'build.log'}")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one whole training of the logic on the model.")
    parser.add_argument("--tables", type=Path)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--zq-extra-offset", type=float, default=0.0, help="volts added to the comparator offset")
    parser.add_argument("--zq-only", action="store_true", help="stop after the ZQ step")
    parser.add_argument("--raw-sigma", type=float, default=0.0, help="raw slicer and receiver offset spread, V")
    parser.add_argument("--line-errors", action="store_true",
                        help="each byte's strobe line with the model's drawn errors, not the nominal table")
    parser.add_argument("--build-dir", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--compile", type=Path, metavar="FOLDER", help="only build the logic into this folder")
    parser.add_argument("--built", type=Path, metavar="FOLDER", help="run on the build that --compile made there")
    args = parser.parse_args(argv)

    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        print(f"cocotb runner missing: {error}", file=sys.stderr)
        return 2

    if args.compile:
        try:
            compile_logic(get_runner("icarus"), args.compile)
        except run.BenchError as error:
            print(f"logic cannot build: {error}", file=sys.stderr)
            return 1
        print(f"cpu_s = {run.cpu_seconds():.1f}")
        return 0
    if args.tables is None or args.out is None:
        parser.error("--tables and --out are needed for a training")

    try:
        model_tables.load(args.tables)
    except model_tables.TableError as error:
        print(f"training cannot run: {error}", file=sys.stderr)
        return 1

    # corners run side by side, so each call runs in its own folder
    args.build_dir.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix="train_", dir=args.build_dir))
    out = args.out.resolve()
    if out.exists():
        out.unlink()
    try:
        runner = get_runner("icarus")
        if args.built:
            built = args.built.resolve()
            if not (built / SIMULATION).is_file():
                raise run.BenchError(f"{built} holds no {SIMULATION}")
        else:
            built = compile_logic(runner, run_dir)
        settings = {"tables": str(args.tables.resolve()), "out": str(out), "zq_extra_offset": args.zq_extra_offset,
                    "zq_only": args.zq_only, "raw_sigma": args.raw_sigma, "line_errors": args.line_errors}
        outcome = run.run_module(runner, "train_case", "tb_top", built, run_dir / "results.xml",
                                 {"LOGIC_TRAIN": json.dumps(settings)}, run_dir / "run.log", test_dir=run_dir)
    except run.BenchError as error:
        print(f"training cannot run: {error}", file=sys.stderr)
        return 1
    if not out.exists() or not all(outcome.values()):
        print(f"training did not finish; see {run_dir / 'run.log'}", file=sys.stderr)
        return 1

    result = json.loads(out.read_text())
    if result["train_us"] is not None:
        print(f"train_us = {result['train_us']}")
    print(f"status = {result['status']}")
    print(f"drv_pu = {result['drv_pu']}")
    print(f"drv_pd = {result['drv_pd']}")
    print(f"zq_accepted = {int(result['zq_accepted'])}")
    print(f"cpu_s = {run.cpu_seconds():.1f}")
    shutil.rmtree(run_dir, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
