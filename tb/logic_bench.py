#!/usr/bin/env python3
"""Logic bench: Icarus reset test and cocotb cases around the byte model"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
CASES = ["full_speed_training", "idle", "idle_mode_change", "byte_word_tie", "ctle_register", "half_speed_training", "delay_sweep",
         "offset_trim", "offset_trim_fast", "tune_end", "stuck_comparator", "tune_spread_fast_end", "no_eye", "timeout", "search_unit", "checker_unit", "capture_unit"]

# unit tests in Icarus: case, testbench, the count it prints
UNIT_TESTS = [("search_unit", "search_test.sv", "search_errors"),
              ("checker_unit", "checker_test.sv", "checker_errors"),
              ("capture_unit", "capture_test.sv", "capture_errors")]


def log(message):
    print(f"logic_bench: {message}", flush=True)


def sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def reset_test(folder):
    """Unknown output bits after reset, or None when the test could not run."""
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *sources(),
                               str(TB / "reset_test.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log(f"reset test does not compile:\n{compiled.stderr}")
        return None
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if not found:
        log(f"reset test printed no count (exit {run.returncode}):\n{run.stderr}")
        return None
    return int(found[-1])


def unit_test(folder, name, bench, figure):
    """Verdict of one Icarus unit test of a block."""
    started = time.time()
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", Path(bench).stem, "-o", str(image), *sources(),
                               str(TB / bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        return {"case": name, "passed": False, "detail": f"does not compile: {compiled.stderr.strip()}",
                "seconds": round(time.time() - started, 1)}
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    found = re.findall(rf"^{figure} = (\d+)$", run.stdout, re.MULTILINE)
    if not found:
        detail = f"printed no {figure} (exit {run.returncode})"
    else:
        detail = f"{figure} = {found[-1]}"
    return {"case": name, "passed": bool(found) and int(found[-1]) == 0 and run.returncode == 0, "detail": detail,
            "seconds": round(time.time() - started, 1)}


def cocotb_cases(folder, params, params_fast):
    """Verdicts of the cocotb cases by name."""
    from cocotb_tools.runner import get_runner

    results = folder / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    runner = get_runner("icarus")
    runner.build(sources=sources() + [str(TB / "byte_tb.sv")], hdl_toplevel="byte_tb", build_args=["-g2012"],
                 build_dir=folder / "sim_build", always=True)
    environment = {"LOGIC_PARAMS": str(params), "LOGIC_PARAMS_FAST": str(params_fast), "LOGIC_RESULTS": str(results), "COCOTB_LOG_LEVEL": "WARNING",
                   "GPI_LOG_LEVEL": "WARNING",
                   "PYTHONPATH": os.pathsep.join([str(TB), str(ROOT / "model"), os.environ.get("PYTHONPATH", "")])}
    try:
        runner.test(hdl_toplevel="byte_tb", test_module="test_logic", build_dir=folder / "sim_build",
                    test_dir=folder, extra_env=environment, results_xml=str(folder / "results.xml"))
    except Exception as error:
        log(f"cocotb run ended with {type(error).__name__}: {error}")
    verdicts = {}
    for path in sorted(results.glob("*.json")):
        if path.stem in CASES:
            verdicts[path.stem] = json.loads(path.read_text())
    return verdicts


def main():
    parser = argparse.ArgumentParser(description="reset test and closed-loop cases of the byte logic")
    parser.add_argument("--params", default=str(ROOT / "model" / "params_typical.json"),
                        help="block parameters of the model (default: the committed typical set)")
    parser.add_argument("--params-fast", default=str(ROOT / "model" / "params_fast.json"),
                        help="block parameters of the fast corner, for the trim case there (default: the committed set)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    log("running the reset test in Icarus")
    unknowns = reset_test(folder)

    verdicts = {}
    for name, bench, figure in UNIT_TESTS:
        log(f"running {name} in Icarus")
        verdicts[name] = unit_test(folder, name, bench, figure)

    params = Path(args.params)
    params_fast = Path(args.params_fast)
    if params.is_file() and params_fast.is_file():
        log(f"running the closed-loop cases on {params}, the fast trim case on {params_fast}")
        verdicts.update(cocotb_cases(folder, params, params_fast))
    else:
        log(f"no model parameters at {params} or {params_fast}, so no case can run")

    # Summary
    failures = 0
    for name in CASES:
        verdict = verdicts.get(name)
        if verdict is None:
            failures += 1
            log(f"{name}: did not report")
        elif not verdict["passed"]:
            failures += 1
            log(f"{name}: FAIL: {verdict['detail']}")
        else:
            cycles = f"{verdict['cycles']} cycles, " if "cycles" in verdict else ""
            log(f"{name}: pass ({cycles}{verdict['seconds']} s)")
    if unknowns is None:
        failures += 1
    log(f"finished in {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(verdicts)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    # the printed figures are judged by the rows, so a failing case still exits 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
