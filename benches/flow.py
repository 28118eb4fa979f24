"""Flow bench: rx_logic through the stock OpenROAD flow, read from the flow's own reports."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SYNCHRONISERS = ("dp_sync", "dn_sync", "reset_sync")
FLOW_PATH = Path("results") / "ihp-sg13g2" / "rx_logic" / "base"
REPORT_PATH = Path("reports") / "ihp-sg13g2" / "rx_logic" / "base"
LOG_PATH = Path("logs") / "ihp-sg13g2" / "rx_logic" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(RuntimeError):
    pass


def corner_slacks(text):
    """{(corner, check): ns} from the lines 'CORNER CHECK SLACK' that corner_slack.tcl writes."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowReportError(f"unexpected line in the corner slack report: {line!r}")
        if not re.fullmatch(NUMBER, fields[2]):
            raise FlowReportError(f"slack is not a number: {line!r}")
        key = (fields[0], fields[1])
        if key in found:
            raise FlowReportError(f"{fields[0]} {fields[1]} is reported twice")
        found[key] = float(fields[2])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowReportError(f"no slack for {', '.join(missing)} in the corner slack report")
    return found


def route_violations(log_text, drc_text):
    """Violations after the last pass of the detailed router, which its report must agree with."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise FlowReportError("the detailed route log has no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowReportError(f"violation count is not a whole number: {counts[-1]!r}")
    count = int(counts[-1])
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if markers != count:
        raise FlowReportError(f"the route log counts {count} violations and its DRC report lists {markers}")
    return count


def synchroniser_flops(netlist):
    """{synchroniser: [(cell, instance)]} from a flat Verilog netlist, with the net between the stages checked."""
    instances = re.findall(r"^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\((.*?)\);", netlist, re.MULTILINE | re.DOTALL)
    found = {}
    for name in SYNCHRONISERS:
        flops = [(cell, instance, pins) for cell, instance, pins in instances
                 if instance.startswith(f"{name}.") and cell.startswith("sg13g2_df")]
        if len(flops) != 2:
            raise FlowReportError(f"{name} has {len(flops)} flops in the netlist, not 2")
        stage = re.escape(f"{name}.stage")
        drives = [instance for _, instance, pins in flops if re.search(rf"\.Q\(\\?{stage}\s*\)", pins)]
        takes = [instance for _, instance, pins in flops if re.search(rf"\.D\(\\?{stage}\s*\)", pins)]
        if len(drives) != 1 or len(takes) != 1 or drives == takes:
            raise FlowReportError(f"the first stage of {name} does not drive its second stage directly")
        found[name] = [(cell, instance) for cell, instance, _ in flops]
    return found


def read(path):
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "flow")).resolve()
    work = folder / "flow"
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        print(f"flow bench failed: the flow stopped with code {done.returncode}, see {folder / 'flow.log'}",
              file=sys.stderr)
        return 1

    try:
        slacks = corner_slacks(read(work / REPORT_PATH / "6_corner_slack.rpt"))
        violations = route_violations(read(work / LOG_PATH / "5_2_route.log"),
                                      read(work / REPORT_PATH / "5_route_drc.rpt"))
        for netlist in ("1_2_yosys.v", "6_final.v"):
            for name, flops in synchroniser_flops(read(work / FLOW_PATH / netlist)).items():
                print(f"{netlist}: {name} {' '.join(f'{cell} {instance}' for cell, instance in flops)}",
                      file=sys.stderr)
    except FlowReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
