#!/usr/bin/env python3
# rom_cal through the stock flow

import argparse
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "rom_cal"
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
TOOLS = ("make", "yosys", "openroad", "klayout")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LATCH_CELL = re.compile(r"\bsg13g2_dl[hl]r?q?_\d+\b")
GATE_CELL = re.compile(r"\bsg13g2_lgcp_1\b")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_violations(path):
    """Detailed-route DRC errors plus antenna-violating nets, from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def worst_slack(path, corners=TIMING_CORNERS):
    """Worst setup and hold slack in ns over the given corners, from a report of group slacks."""
    slacks = {}
    corner = check = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(("#", "---")) or line.split() == ["Group", "Slack"]:
            continue
        if match := re.fullmatch(r"Corner: (\S+)", line):
            corner, check = match.group(1), None
        elif match := re.fullmatch(r"Check: (setup|hold)", line):
            if corner is None:
                raise ReportError(f"{path}:{number}: check before any corner")
            check = match.group(1)
            if (corner, check) in slacks:
                raise ReportError(f"{path}:{number}: {corner} {check} appears twice")
            slacks[(corner, check)] = []
        elif (match := re.fullmatch(rf"(\S+)\s+({NUMBER})", line)) and check is not None:
            slacks[(corner, check)].append(float(match.group(2)))
        else:
            raise ReportError(f"{path}:{number}: unexpected line: {line}")
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in corners:
            if not slacks.get((corner, check)):
                raise ReportError(f"{path}: no {check} slack at corner {corner}")
            values += slacks[(corner, check)]
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def total_power_uw(path, corner=POWER_CORNER):
    """Total power in uW from a report_power table at one corner."""
    text = read_text(path)
    if not re.search(rf"(?m)^Corner: {re.escape(corner)}$", text):
        raise ReportError(f"{path}: not a report at corner {corner}")
    if not re.search(r"Power \(Watts\)", text):
        raise ReportError(f"{path}: no power table in watts")
    rows = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text)
    if len(rows) != 1:
        raise ReportError(f"{path}: found {len(rows)} Total rows, expected one")
    internal, switching, leakage, total = map(float, rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"{path}: the Total row does not add up")
    return total * 1e6


def clock_gate_cells(netlist):
    """Count the kit clock gates and latches in the routed netlist."""
    text = read_text(netlist)
    return len(GATE_CELL.findall(text)), len(LATCH_CELL.findall(text))


def run_flow(work, jobs, log, timeout_min):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={jobs}", "finish"]
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout_min * 60)
        except subprocess.TimeoutExpired:
            # Stop make and the tools it started, which share its new session
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            return f"timed out after {timeout_min:g} min"
    return None if status == 0 else f"make stopped with exit status {status}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="rom_cal through the stock OpenROAD flow, and its figures")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="work folder, emptied first")
    parser.add_argument("--jobs", type=int, default=2, help="OpenROAD threads")
    parser.add_argument("--timeout", type=float, default=15, help="minutes")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    log = work / "flow.log"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Check the tools
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if not os.environ.get("FLOW_HOME"):
        missing.append("FLOW_HOME")
    elif not (Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM).is_dir():
        missing.append(f"platform {PLATFORM} in FLOW_HOME")
    if missing:
        print(f"cannot run: missing {', '.join(missing)}")
        return 2

    # Run synthesis to the final report
    if not args.reports_only:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        print(f"flow: {DESIGN} on {PLATFORM}, {args.jobs} threads, log in {log}", flush=True)
        start = time.monotonic()
        failure = run_flow(work, args.jobs, log, args.timeout)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: {time.monotonic() - start:.0f} s wall, "
              f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes")
        if failure:
            print(f"flow failed: {failure}, see {log}")
            return 1

    # Read the figures
    try:
        gates, latches = clock_gate_cells(results / "6_final.v")
        if gates != 1 or latches:
            raise ReportError(f"the routed netlist holds {gates} sg13g2_lgcp_1 and {latches} latches, "
                              "expected one gate and no latch")
        violations = route_violations(logs / "5_2_route.json")
        setup, hold = worst_slack(reports / "6_rom_cal_slack.rpt")
        power = total_power_uw(reports / "6_rom_cal_power.rpt")
    except ReportError as error:
        print(f"flow report failed: {error}")
        return 1
    print("flow: clock gate on sg13g2_lgcp_1, no latch")
    print(f"flow: slack worst over {' and '.join(TIMING_CORNERS)}, power at {POWER_CORNER} after cal_done")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
