#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow, run by signoff as bench flow."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

root = Path(__file__).resolve().parents[1]
config = root / "flow" / "config.mk"
sdc = root / "flow" / "ctrl.sdc"
sta_script = root / "flow" / "sta.tcl"
platform = "ihp-sg13g2"
design = "ctrl"
corners = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(Exception):
    pass


def run(command, log, cwd=root, env=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env)
    return done.returncode


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text(errors="replace")


# report parsing

def sta_slacks(path):
    text = read_report(path)
    section = re.findall(r"^begin check_setup\n(.*?)^end check_setup$", text, re.MULTILINE | re.DOTALL)
    if len(section) != 1:
        raise ReportError(f"{path}: no check_setup section")
    if section[0].strip():
        raise ReportError(f"{path}: check_setup warns: {section[0].strip().splitlines()[0]}")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines of {name}")
        try:
            slacks[name] = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: {name} reads '{found[0]}'") from None
        if not math.isfinite(slacks[name]):
            raise ReportError(f"{path}: {name} reads '{found[0]}'")
    return slacks


def worst_slacks(by_corner):
    if not by_corner:
        raise ReportError("no corner was timed")
    return {name: min(slacks[name] for slacks in by_corner.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def route_violations(path):
    lines = [line.strip() for line in read_report(path).splitlines() if line.strip()]
    patterns = (r"violation type: \S.*", r"srcs:.*", r"bbox = \(.*\) - \(.*\) on Layer \S+")
    if len(lines) % 3:
        raise ReportError(f"{path}: {len(lines)} lines, not whole violations of three")
    for index, line in enumerate(lines):
        if not re.fullmatch(patterns[index % 3], line):
            raise ReportError(f"{path}: unexpected line '{line}'")
    return len(lines) // 3


def antenna_violations(path):
    # the route log holds a count for each check, and the last one is of the final route
    found = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.", read_report(path), re.MULTILINE)
    if not found or not found[-1].isdigit():
        raise ReportError(f"{path}: no count of antenna violations")
    return int(found[-1])


def drc_violations(path):
    text = read_report(path)
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or database.find("categories") is None or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def metric(path, key):
    try:
        metrics = json.loads(read_report(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    return metrics[key]


# flow steps

def flow_env(work):
    env = dict(os.environ)
    env.update(DESIGN_CONFIG=str(config), WORK_HOME=str(work))
    return env


def stock_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the stock flow")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # the flow's own lvs target fails as installed, so only finish and the DRC deck are run
    for target in ("finish", "drc"):
        log = work / f"make_{target}.log"
        code = run(["make", "-C", flow_home, target], log, env=flow_env(work))
        if code:
            raise ReportError(f"make {target} exited with {code}, see {log}")


def time_corner(work, results, corner):
    flow_home = Path(os.environ["FLOW_HOME"])
    env = dict(os.environ)
    env.update(FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(sdc),
               FLOW_LIBERTY=str(flow_home / "platforms" / platform / "lib" / corners[corner]))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise ReportError(f"no {env[name]}")
    log = work / f"sta_{corner}.log"
    code = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(sta_script)],
               log, env=env)
    if code:
        raise ReportError(f"openroad timing at {corner} exited with {code}, see {log}")
    return sta_slacks(log)


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "orfs" if signoff_dir else root / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    base = Path(platform) / design / "base"
    results = work / "results" / base
    reports = work / "reports" / base
    logs = work / "logs" / base

    try:
        stock_flow(work)
        by_corner = {corner: time_corner(work, results, corner) for corner in corners}
        worst = worst_slacks(by_corner)
        route = route_violations(reports / "5_route_drc.rpt")
        antenna = antenna_violations(logs / "5_2_route.log")
        drc = drc_violations(reports / "6_drc.lyrdb")
        area = metric(logs / "6_report.json", "finish__design__instance__area")
        cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
        return 1

    for corner, slacks in by_corner.items():
        print(f"{corner}: setup {slacks['setup_slack_ns']:.3f} ns, hold {slacks['hold_slack_ns']:.3f} ns")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"area_um2 = {area:.0f}")
    print(f"cells = {cells}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.3f}")
    print(f"violations = {route + antenna + drc}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
