#!/usr/bin/env python3
"""Stock OpenROAD flow of hasten_ctrl on sky130hd, and its figures from the flow's own reports."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sky130hd/hasten_ctrl/base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def drc_violations(text, log):
    """Violations in detailed routing's DRC report, which must agree with the routing log's last count."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if re.fullmatch(r"violation type: \S.*", line):
            count += 1
        elif count == 0 or not re.fullmatch(r"(srcs:.*|bbox = \(.*\) - \(.*\) on Layer \S+)", line):
            raise ReportError(f"unread line in the DRC report: {line!r}")
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not logged:
        raise ReportError("the routing log has no count of violations")
    if int(logged[-1]) != count:
        raise ReportError(f"the DRC report holds {count} violations and the routing log {logged[-1]}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule, from the last check_antennas of the routing log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise ReportError("the routing log has no antenna check")
    return int(found[-1])


def final_checks(text):
    """Unrouted nets and {(corner, 'setup' or 'hold'): slack in ns} from the final checks report."""
    unrouted = None
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"unrouted (\d+)", line)
        if match and unrouted is None:
            unrouted = int(match.group(1))
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?)(?: \S+)?", line)
        if not match:
            raise ReportError(f"unread line in the final checks: {line!r}")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise ReportError(f"{key[0]} {key[1]} is reported twice")
        slacks[key] = float(match.group(3))
    if unrouted is None:
        raise ReportError("the final checks have no count of unrouted nets")
    wanted = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slacks) != wanted:
        raise ReportError(f"the final checks hold {sorted(slacks)}, not both checks at {CORNERS}")
    return unrouted, slacks


# Physical-only cells: taps, fillers and antenna diodes
PHYSICAL = ("tap_cell", "fill_cell", "antenna_cell", "endcap_cell")


def logic_cells(metrics):
    """Count and area of the logic's cells, without physical-only cells, from the final metrics."""
    totals = {}
    for kind in ("count", "area"):
        prefix = f"finish__design__instance__{kind}__class:"
        classes = {name[len(prefix):]: value for name, value in metrics.items() if name.startswith(prefix)}
        for name, value in classes.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ReportError(f"{prefix}{name} is {value!r}, not a number")
        logic = sum(value for name, value in classes.items() if name not in PHYSICAL)
        if logic <= 0:
            raise ReportError(f"the final metrics give no logic cell {kind}")

        # Fillers are not among the placed standard cells. Each area is rounded to 0.1 um2.
        placed = sum(value for name, value in classes.items() if name != "fill_cell")
        stdcell = metrics.get(f"finish__design__instance__{kind}__stdcell")
        if not isinstance(stdcell, (int, float)) or abs(placed - stdcell) > 0.1 * len(classes):
            raise ReportError(f"the cell classes' {kind} {placed} disagrees with the standard cells' {stdcell}")
        totals[kind] = logic
    return int(totals["count"]), totals["area"]


def power_mw(text):
    """{corner: total power in mW} from the report_power section of the final report."""
    section = re.search(r"^finish report_power\n-+\n(.*?)(?=^={10,}|\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise ReportError("the final report has no report_power section")
    powers = {}
    for corner, table in re.findall(r"^Corner: (\w+)\n(.*?)(?=^Corner: |\Z)", section.group(1),
                                    re.MULTILINE | re.DOTALL):
        totals = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", table, re.MULTILINE)
        if len(totals) != 1:
            raise ReportError(f"no single total power at corner {corner}")
        try:
            powers[corner] = float(totals[0]) * 1e3
        except ValueError:
            raise ReportError(f"total power {totals[0]!r} at corner {corner}") from None
    if set(powers) != set(CORNERS):
        raise ReportError(f"power at {sorted(powers)}, not at {CORNERS}")
    return powers


def figures(work_home):
    reports = work_home / "reports" / DESIGN
    logs = work_home / "logs" / DESIGN
    route_log = read(logs / "5_2_route.log")
    unrouted, slacks = final_checks(read(reports / "6_final_checks.rpt"))
    drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_violations(route_log)
    power = power_mw(read(reports / "6_finish.rpt"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"6_report.json: {error}") from None
    cells, area = logic_cells(metrics)

    values = {
        "violations": drc + antennas + unrouted,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "unrouted_nets": unrouted,
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[corner, "setup"]
        values[f"hold_slack_{corner}_ns"] = slacks[corner, "hold"]
    values["cells"] = cells
    values["area_um2"] = area
    values["power_mw"] = max(power.values())
    for corner in CORNERS:
        values[f"power_{corner}_mw"] = power[corner]
    return values


def work_home():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def main():
    home = work_home()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1

    # Every run starts empty, because make would keep a stale stage.
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={home}",
               f"NUM_CORES={os.cpu_count()}", "finish"]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(home / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = (home / "flow.log").read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"the flow stopped with status {status}; its log is {home / 'flow.log'}", file=sys.stderr)
        return 1

    try:
        values = figures(home)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {round(value, 4)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
