#!/usr/bin/env python3
import argparse
import ast
import json
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = ROOT / "tb" / "logic"
# the runner hands sys.path to the simulator's Python as its PYTHONPATH
for folder in (HERE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model import tables as model_tables  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SIM_TIMEOUT_S = 900


class BenchError(RuntimeError):
    pass


# TABLES

def table_paths(given, build_dir):
    """Corner name to a checked tables file, from --tables or from the analytic set."""
    paths = {}
    if given:
        for path in given:
            tables = model_tables.load(path)
            if tables.corner in paths:
                raise BenchError(f"two tables for corner {tables.corner}")
            paths[tables.corner] = str(Path(path).resolve())
        return paths
    from model import nominal
    for corner in CORNERS:
        path = build_dir / f"tables_{corner}.json"
        model_tables.save(nominal.build(corner), path)
        paths[corner] = str(path.resolve())
    return paths


# SIMULATION

def rtl_sources():
    listing = ROOT / "rtl" / "files.f"
    if listing.exists():
        sources = [ROOT / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    else:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise BenchError(f"missing RTL sources: {', '.join(missing)}")
    if not any(path.name == "dq_ctrl.sv" for path in sources):
        raise BenchError("rtl/dq_ctrl.sv is missing")
    return sources


def build(runner, sources, toplevel, build_dir, log):
    try:
        runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir, build_args=["-g2012"],
                     always=True, log_file=log)
    except Exception as error:
        raise BenchError(f"{toplevel} did not build ({error}); see {log}") from None


def run_module(runner, module, toplevel, build_dir, results, env, log, testcase=None, test_dir=None):
    """Run a cocotb module on the build in build_dir, in test_dir when given. A runner that did not make the
    build itself knows no sources to take the toplevel's language from, so it is stated."""
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, hdl_toplevel_lang="verilog", build_dir=build_dir,
                    test_dir=test_dir or build_dir, results_xml=str(results), extra_env=env, log_file=log,
                    testcase=testcase)
    except Exception as error:
        raise BenchError(f"{module} did not run ({error}); see {log}") from None
    if not results.exists():
        raise BenchError(f"{module} wrote no results; see {log}")
    return read_results(results)


def read_results(path):
    """Case names with True for a pass, from the JUnit file that cocotb writes."""
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        outcome[case.get("name")] = not failed and not skipped
    if not outcome:
        raise BenchError(f"{path}: no test cases")
    return outcome


# Cases that fail on the design as it stands. Each is printed as a miss with its reason and left out of the
# failure count, and each stands in signoff/pending. A listed case that passes fails the bench, so the list is
# kept to what still fails.
LISTED_MISSES = {
    "delay_floor_ss": "the scan's read sees the shifted eye's lower edge at code 1 with the first strobe pulse lost "
                      "at ss, so the walk centres a complete run at code 8, 0.062 UI off against the 0.06 UI limit",
}


def tally(outcome, listed=LISTED_MISSES):
    """Failures and listed misses of the cases' outcomes, with a line for each case."""
    lines, failures, misses = [], 0, 0
    for name, passed in outcome.items():
        if name in listed and not passed:
            misses += 1
            lines.append(f"case {name}: MISS, listed: {listed[name]}")
        elif name in listed:
            failures += 1
            lines.append(f"case {name}: FAIL, listed as a miss but passed; take it off the list")
        else:
            failures += not passed
            lines.append(f"case {name}: {'pass' if passed else 'FAIL'}")
    return lines, failures, misses


def case_names(module):
    """Names of the cocotb tests that a module defines, read without importing it."""
    tree = ast.parse((HERE / f"{module}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def unknown_count(path):
    try:
        return json.loads(Path(path).read_text())["unknown_outputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no unknown-output count ({error})") from None


def case_figures(path):
    """Each cocotb case's figures as printed text, from the summary that the cases write."""
    try:
        cases = json.loads(Path(path).read_text())["cases"]
    except (OSError, ValueError, KeyError, TypeError):
        return {}
    return {name: "".join(f" {key}={value}" for key, value in entry.items() if key not in ("passed", "failures"))
            for name, entry in cases.items() if isinstance(entry, dict)}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# RESET TEST

def reset_test():
    """The Icarus reset test beside this bench: (passed, unknown outputs)."""
    script = HERE / "reset_test.py"
    if not script.exists():
        raise BenchError("tb/logic/reset_test.py is missing")
    try:
        done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                              timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("the reset test timed out") from None
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise BenchError(f"the reset test did not report (exit {done.returncode}): "
                         f"{(done.stdout + done.stderr).strip()[-400:]}")
    unknown = int(found[-1])
    return unknown == 0, unknown


# CHECKER CASES

def checker_cases():
    """Outcome of every PRBS checker case of the Icarus read-path bench; a case without a result fails."""
    script = HERE / "checker_cases.py"
    if not script.exists():
        raise BenchError("tb/logic/checker_cases.py is missing")
    from checker_cases import CASE_NAMES
    try:
        done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("the checker cases timed out") from None
    if done.returncode not in (0, 1):
        raise BenchError(f"the checker cases did not run (exit {done.returncode}): "
                         f"{(done.stdout + done.stderr).strip()[-400:]}")
    outcome = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"case (checker_\w+): (pass|FAIL)", line)
        if found and found.group(1) in CASE_NAMES:
            outcome[found.group(1)] = found.group(2) == "pass"
        elif not re.fullmatch(r"failures = \d+", line):
            raise BenchError(f"the checker cases printed a line that is not a result: {line!r}")
    for name in CASE_NAMES:
        outcome.setdefault(name, False)
    if (done.returncode == 0) != all(outcome.values()):
        raise BenchError(f"the checker cases exited {done.returncode} against their own results")
    for line in done.stderr.splitlines():
        print(line, file=sys.stderr)
    return outcome


# RTL UNIT CHECKS AND TRAININGS

def rtl_units():
    """Outcome of the unit checks and of every training that rtl_units.py runs."""
    script = HERE / "rtl_units.py"
    if not script.exists():
        raise BenchError("tb/logic/rtl_units.py is missing")
    from rtl_units import TRIALS
    try:
        done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("the RTL unit checks timed out") from None
    outcome = rtl_unit_outcome(done.returncode, done.stdout, [trial for trial, _ in TRIALS])
    for line in (done.stdout + done.stderr).splitlines():
        if not re.fullmatch(r"(\w+: )?failures = \d+", line):
            print(f"rtl_units: {line}", file=sys.stderr)
    return outcome


def rtl_unit_outcome(returncode, stdout, trials):
    """Pass or fail of the unit bench and of each training from rtl_units.py's output; one that did not report
    fails, and so does a unit bench that checked nothing."""
    if returncode not in (0, 1, 2):
        raise BenchError(f"the RTL unit checks did not run (exit {returncode}): {stdout.strip()[-400:]}")
    names = ["units"] + [f"train_{trial}" for trial in trials]
    outcome = {}
    for line in stdout.splitlines():
        found = re.fullmatch(r"(\w+): failures = (\d+)", line)
        if found and found.group(1) in names:
            outcome[f"rtl_{found.group(1)}"] = int(found.group(2)) == 0
    checks = re.search(r"^units: checks = (\d+)$", stdout, re.M)
    if checks is None or int(checks.group(1)) == 0:
        outcome["rtl_units"] = False
    for name in names:
        outcome.setdefault(f"rtl_{name}", False)
    if (returncode == 0) != all(outcome.values()):
        raise BenchError(f"the RTL unit checks exited {returncode} against their own results")
    return outcome


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the logic with Icarus and run every bench case.")
    parser.add_argument("--tables", action="append", default=[], help="tables JSON, once a corner")
    parser.add_argument("--build-dir", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--case", action="append", default=None, help="run only these cases")
    args = parser.parse_args(argv)

    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        print(f"cocotb runner missing: {error}", file=sys.stderr)
        return 2

    outcome = {}
    unknown = 0
    try:
        args.build_dir.mkdir(parents=True, exist_ok=True)
        tables = table_paths(args.tables, args.build_dir)
        build_dir = args.build_dir / "cases"
        build_dir.mkdir(parents=True, exist_ok=True)
        runner = get_runner("icarus")
        build(runner, rtl_sources() + [HERE / "tb_top.sv"], "tb_top", build_dir, build_dir / "build.log")
        summary = build_dir / "summary.json"
        if summary.exists():
            summary.unlink()
        env = {"LOGIC_TABLES": json.dumps(tables), "LOGIC_SUMMARY": str(summary)}
        outcome.update(run_module(runner, "cases", "tb_top", build_dir, build_dir / "results.xml", env,
                                  build_dir / "run.log", testcase=args.case))
        missing = set(args.case or case_names("cases")) - set(outcome)
        if missing:
            raise BenchError(f"no result for {', '.join(sorted(missing))}; see {build_dir / 'run.log'}")
        unknown += unknown_count(summary)
        figures = case_figures(summary)

        if args.case is None:
            outcome["reset_test"], reset_unknown = reset_test()
            unknown += reset_unknown
            outcome.update(checker_cases())
            outcome.update(rtl_units())
    except (BenchError, model_tables.TableError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    lines, failures, misses = tally(outcome)
    for name, line in zip(outcome, lines):
        print(f"{line}{figures.get(name, '')}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases = {len(outcome)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
