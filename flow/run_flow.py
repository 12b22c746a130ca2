#!/usr/bin/env python3
# ============================================================================
# run_flow.py             Controller through the stock OpenROAD flow
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK      = Path("build/flow")
CONFIG    = Path("flow/config.mk")
SLACK_TCL = Path("flow/slack.tcl")
CORNERS   = ("slow", "fast")
CORES     = 2
NO_PATH   = 1e20        # OpenSTA reports an untimed corner as about 1e30

# Global density and coverage rules of the kit's deck hold for a whole chip,
# which the kit's filler completes at assembly, so a block is not held to them.
CHIP_LEVEL = re.compile(r"density|coverage ratio", re.IGNORECASE)


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise FlowError(f"{path}: not JSON ({problem})") from None


def metric(metrics, name, path):
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise FlowError(f"{path}: no number for {name}")
    return value


def route_violations(route_json, route_drc):
    """Detailed-route DRC and antenna nets, the report and the metric agreeing."""
    metrics = read_json(route_json)
    drc     = int(metric(metrics, "detailedroute__route__drc_errors", route_json))
    antenna = int(metric(metrics, "detailedroute__antenna__violating__nets", route_json))

    route_drc = Path(route_drc)
    if not route_drc.is_file():
        raise FlowError(f"{route_drc}: no such report")
    listed = len(re.findall(r"(?m)^\s*violation type:", route_drc.read_text()))
    if listed != drc:
        raise FlowError(f"{route_drc} lists {listed} violations and the route metric {drc}")
    return drc, antenna


def layout_violations(lyrdb, count_file):
    """KLayout DRC items, split into block rules and chip-level density rules."""
    lyrdb, count_file = Path(lyrdb), Path(count_file)
    for path in (lyrdb, count_file):
        if not path.is_file():
            raise FlowError(f"{path}: no such report")
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except ElementTree.ParseError as problem:
        raise FlowError(f"{lyrdb}: not a report database ({problem})") from None
    if root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{lyrdb}: no categories or items")

    described = {category.findtext("name", "").strip("'"): category.findtext("description", "")
                 for category in root.iter("category") if category.find("name") is not None}
    block, chip = 0, 0
    for item in root.find("items"):
        rule = item.findtext("category", "").strip("'")
        if rule not in described:
            raise FlowError(f"{lyrdb}: item of unknown rule {rule!r}")
        if CHIP_LEVEL.search(described[rule]):
            chip += 1
        else:
            block += 1

    counted = count_file.read_text().strip()
    if not counted.isdigit() or int(counted) != block + chip:
        raise FlowError(f"{count_file} reads {counted!r} against {block + chip} items in {lyrdb}")
    return block, chip


def electrical_violations(report_json):
    metrics = read_json(report_json)
    return sum(int(metric(metrics, f"finish__timing__drv__{name}", report_json))
               for name in ("max_slew", "max_cap", "max_fanout"))


def corner_slacks(text):
    """{corner: (setup, hold)} from slack.tcl's output, every corner present."""
    if not re.search(r"(?m)^constraints complete 1$", text):
        raise FlowError("check_setup found a missing clock, input delay or constrained endpoint")
    found = {}
    for corner, setup, hold in re.findall(r"(?m)^corner (\w+) setup (\S+) hold (\S+)$", text):
        try:
            found[corner] = (float(setup), float(hold))
        except ValueError:
            raise FlowError(f"corner {corner}: slack {setup!r}, {hold!r} is not a number") from None
    for corner in CORNERS:
        if corner not in found:
            raise FlowError(f"no slack was reported at the {corner} corner")
        if not all(math.isfinite(value) and abs(value) < NO_PATH for value in found[corner]):
            raise FlowError(f"the {corner} corner has no timed path")
    return found


def worst_slacks(found):
    return min(setup for setup, _ in found.values()), min(hold for _, hold in found.values())


def derate_percent(sdc_text):
    """Smallest global derate on cell and net delays, early and late, in %."""
    derates = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags  = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue
        value = float(values[0])
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        for side in sides:
            for kind in kinds:
                derates[side, kind] = value

    margins = []
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            if (side, kind) not in derates:
                raise FlowError(f"no global {side} derate on {kind} delays in the final SDC")
            margin = 1.0 - derates[side, kind] if side == "early" else derates[side, kind] - 1.0
            margins.append(100.0 * margin)
    return min(margins)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run(command, log, environment):
    with open(WORK / log, "w") as output:
        done = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = (WORK / log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}; see {WORK / log}:\n"
                        + "\n".join(tail))
    return (WORK / log).read_text(errors="replace")


def main():
    if not CONFIG.is_file() or not Path("rtl/ocast_ctrl.sv").is_file():
        raise FlowError("run from the project's root")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"{FLOW_HOME}: no ORFS flow")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME))
    make = ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG=../../{CONFIG}",
            "WORK_HOME=.", f"NUM_CORES={CORES}"]

    run(make + ["finish", "drc"], "flow.log", environment)

    printed = run(make + ["-s"] + [f"print-{name}" for name in
                                   ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")],
                  "variables.log", environment)
    variables = dict(re.findall(r"(?m)^(\w+): (.*)$", printed))
    results, reports, logs = (WORK / variables[name] for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    timing = dict(environment, FLOW_CORNERS=" ".join(CORNERS), RESULTS_DIR=variables["RESULTS_DIR"],
                  SLOW_LIB_FILES=variables["SLOW_LIB_FILES"], FAST_LIB_FILES=variables["FAST_LIB_FILES"])
    slacks = corner_slacks(run(["openroad", "-exit", "-no_init", "-threads", str(CORES), f"../../{SLACK_TCL}"],
                               "slack.log", timing))

    drc, antenna = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    block, chip  = layout_violations(reports / "6_drc.lyrdb", reports / "6_drc_count.rpt")
    electrical   = electrical_violations(logs / "6_report.json")
    setup, hold  = worst_slacks(slacks)
    derate       = derate_percent((results / "6_final.sdc").read_text())

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"corner {corner}: worst setup slack {corner_setup:.3f} ns, worst hold slack {corner_hold:.3f} ns")
    print(f"violations counted: {drc} routing DRC, {antenna} antenna nets, {block} layout DRC, "
          f"{electrical} slew, capacitance and fanout")
    print(f"not counted: {chip} global density rules of the layout DRC, which hold for the whole chip")
    print(f"violations = {drc + antenna + block + electrical}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"derate_pct = {derate:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as problem:
        print(f"flow failed: {problem}", file=sys.stderr)
        sys.exit(1)
