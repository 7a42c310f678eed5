#!/usr/bin/env python3
"""Logic bench: the reset test in Icarus and the cocotb cases closed around the loop model."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{name}.sv" for name in (
    "txpll_ctrl", "txpll_regs", "txpll_band_search", "txpll_lock_detect", "txpll_edge_counter", "txpll_ref_monitor",
    "txpll_integral")]
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
CASES = ROOT / "tests" / "cases" / "logic"


class BenchError(RuntimeError):
    pass


def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not on the path")


# Reset test

def reset_unknowns(text):
    """The count from the reset test's output, which must hold exactly one such line."""
    found = re.findall(r"(?m)^reset_unknowns = (\d+)$", text)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} reset_unknowns lines")
    return int(found[0])


def reset_test(folder, sources=RTL):
    need("iverilog")
    need("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "txpll_ctrl_reset_tb", "-o", str(image),
                    str(ROOT / "tb" / "txpll_ctrl_reset_tb.sv"), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test exited {run.returncode}")
    return reset_unknowns(run.stdout), run.stdout


# Cases

def summary(results, names, misses=None):
    """Per-case lines, the number of failed checks and the number of listed misses; a case missing or ended by
    an error is fatal.

    misses names the cases that are known to fail, with the reason. Their failed checks are printed as
    misses and counted apart, and one that passes says so, so that it can leave the list.
    """
    misses = misses or {}
    by_name = {result["case"]: result for result in results}
    lines, failures, missed = [], 0, 0
    for name in names:
        if name not in by_name:
            raise BenchError(f"case {name} did not run to its end")
        result = by_name[name]
        if result["error"]:
            raise BenchError(f"case {name}: {result['error']}")
        count = len(result["failures"])
        if name in misses:
            missed += count
            verdict = f"{count} missed, listed" if count else "pass, listed as a miss"
        else:
            failures += count
            verdict = "pass" if not count else f"{count} failed"
        lines.append(f"case {name}: {verdict} ({result['cycles']} cycles, {result['cpu_s']} s)")
        if name in misses:
            lines.append(f"  listed miss: {misses[name]}")
        lines += [f"  {line}" for line in result["lines"]]
        lines += [f"  {'MISS' if name in misses else 'FAIL'} {failure}" for failure in result["failures"]]
    return lines, failures, missed


def listed_misses(names, folder=CASES):
    """Cases whose file gives a reason under miss, by name; an empty reason is an error."""
    found = {}
    for name in names:
        case = tomllib.loads((folder / f"{name}.toml").read_text())
        if "miss" in case:
            if not isinstance(case["miss"], str) or not case["miss"].strip():
                raise BenchError(f"case {name} lists a miss without its reason")
            found[name] = case["miss"].strip()
    return found


def interpreter():
    """The venv's Python when it is there, else this one, provided that it has cocotb."""
    for python in ([str(VENV_PYTHON)] if VENV_PYTHON.exists() else []) + [sys.executable]:
        check = subprocess.run([python, "-c", "import cocotb, cocotb_tools.runner"], capture_output=True)
        if check.returncode == 0:
            return python
    raise BenchError("cocotb is not installed in build/venv or in this Python")


def run_cases(folder, only=None):
    """Run the cocotb cases in the venv's interpreter and return their results."""
    need("iverilog")
    python = interpreter()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    command = [python, str(Path(__file__)), "--simulate", str(folder)]
    if only:
        command += ["--only", only]
    run = subprocess.run(command, capture_output=True, text=True)
    (folder / "cocotb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"cocotb run exited {run.returncode}, see {folder / 'cocotb.log'}")
    if not results.exists():
        raise BenchError("cocotb run wrote no results")
    return json.loads(results.read_text())


def simulate(folder, only):
    """Inside the venv: build the harness and run the cases through cocotb's runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "tb" / "txpll_ctrl_harness.sv", *RTL], hdl_toplevel="txpll_ctrl_harness",
                 build_dir=folder / "build", build_args=["-g2012"], timescale=("1ps", "1ps"))
    environment = {"LOGIC_CASES": str(CASES), "LOGIC_RESULTS": str(folder / "results.json"),
                   "PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), os.environ.get("PYTHONPATH", "")])}
    if only:
        environment["LOGIC_ONLY"] = only
    runner.test(test_module="logic_cases", hdl_toplevel="txpll_ctrl_harness", build_dir=folder / "build",
                test_dir=folder, extra_env=environment, results_xml=str(folder / "results.xml"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--only", help="comma-separated case names")
    parser.add_argument("--simulate", type=Path, help=argparse.SUPPRESS)
    args = parser.parse_args()
    args.out = args.out.resolve()
    if args.simulate:
        simulate(args.simulate, args.only)
        return

    began = time.process_time()
    try:
        unknowns, _ = reset_test(args.out / "reset")
        names = sorted(path.stem for path in CASES.glob("*.toml"))
        if args.only:
            names = [name for name in names if name in args.only.split(",")]
        if not names:
            raise BenchError(f"no cases in {CASES}")
        lines, failures, missed = summary(run_cases(args.out / "cases", args.only), names, listed_misses(names))
    except (BenchError, subprocess.CalledProcessError, json.JSONDecodeError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        sys.exit(1)
    cpu = time.process_time() - began + sum(os.times()[2:4])
    print("\n".join(lines))
    print(f"cpu time {cpu / 60:.2f} minutes")
    print(f"failures = {failures}")
    print(f"listed_misses = {missed}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
