#!/usr/bin/env python3
"""Controller bench, run by signoff as bench logic: the cocotb bench on Verilator around
the stand-in, then the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
rtl = sorted((root / "rtl").glob("*.sv"))
bench_dir = root / "tests" / "logic"
top = "ctrl"


def run(command, log, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode


def figure(name, path):
    text = path.read_text() if path.is_file() else ""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    return int(found[-1]) if len(found) == 1 else None


def lint(work):
    log = work / "lint.log"
    code = run(["verilator", "--lint-only", "-Wall", "--top-module", top, *map(str, rtl)], log, work)
    warnings = len(re.findall(r"^%(Warning|Error)", log.read_text(), re.MULTILINE))
    return code, warnings


def cocotb_bench(work):
    from cocotb_tools import runner as runners

    # two compile jobs, to share the machine
    runners.MAX_PARALLEL_BUILD_JOBS = 2
    runner = runners.get_runner("verilator")
    build = work / "verilator"
    results = work / "logic_cases.txt"
    results.unlink(missing_ok=True)
    runner.build(sources=rtl, hdl_toplevel=top, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-Wall"], log_file=work / "verilator_build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(bench_dir), str(root)]
    runner.test(test_module="bench_ctrl", hdl_toplevel=top, build_dir=build, test_dir=work,
                seed=1, extra_env={"LOGIC_RESULTS": str(results)},
                log_file=work / "cocotb.log")
    return results


def reset_test(work):
    image = work / "reset_tb.vvp"
    code = run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                str(bench_dir / "reset_tb.sv"), *map(str, rtl)], work / "iverilog.log", work)
    if code:
        return code, work / "reset.log"
    code = run(["vvp", "-n", str(image)], work / "reset.log", work)
    return code, work / "reset.log"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    status = 0

    code, warnings = lint(work)
    print(f"lint: {warnings} warnings from verilator --lint-only -Wall (lint.log)")
    if code or warnings:
        status = 1

    try:
        results = cocotb_bench(work)
    except Exception as error:
        print(f"error: the cocotb bench did not run: {error}", file=sys.stderr)
        results = work / "logic_cases.txt"
        status = 1
    if results.is_file():
        for line in results.read_text().splitlines():
            if line.startswith("case "):
                print(line)
    failures = figure("failures", results)
    if failures is None:
        print("error: the cocotb bench printed no failures figure (cocotb.log)", file=sys.stderr)
        status = 1
    else:
        print(f"failures = {failures}")

    code, log = reset_test(work)
    unknown = figure("unknown_outputs", log)
    if code or unknown is None:
        print(f"error: the Icarus reset test failed or printed no figure ({log.name})", file=sys.stderr)
        status = 1
    else:
        for line in log.read_text().splitlines():
            if line.startswith("unknown output "):
                print(line)
        print(f"unknown_outputs = {unknown}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
