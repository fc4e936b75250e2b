# Flow bench: the logic through the stock OpenROAD flow (make flow), read from its reports
#
#   python3 benches/flow.py            runs make flow, then reads build/flow
#   python3 benches/flow.py --read     reads build/flow as the last make flow left it
#
# Prints, from the routed design:
#   violations        detailed routing's DRC violations after its last iteration
#                     plus the net and pin antenna violations of the last check_antennas
#                     after it (both from 5_2_route.log)
#   setup_slack_ns    worst of max-delay checks (setup, recovery, path bounds) over slow and fast
#   hold_slack_ns     worst of min-delay checks (hold, removal) over slow and fast
#   setup_slack_CORNER_ns, hold_slack_CORNER_ns    each corner apart
#   period_CLOCK_ns   each clock's period as timed (report_clock_properties)
#   cells             instances in the final netlist, fill and taps aside (report_cell_usage)
#   utilisation_pct   the routed design's core utilisation (report_design_area)
#   wall_s            wall time of make flow
# The corners' paths come from flow/corner_report.tcl, which make flow runs after the flow on
# the routed design with its extracted parasitics, one corner a session (6_corner_CORNER.rpt).
# Setup includes recovery and the SDC's path bounds; hold includes removal. A missing report,
# a line that does not parse or a corner with no path fails the bench.

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "ferband_logic" / "base"
CORNERS = ("slow", "fast")
CLOCKS = ("fb_clk", "ref_clk")


class FlowReportError(Exception):
    """A flow report that is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"empty report {path}")
    return text


def route_violations(text):
    """DRC violations after detailed routing's last iteration (the last DRT-0199 line)."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", text, re.M)
    if not counts:
        raise FlowReportError("no 'Number of violations' line (DRT-0199) in the routing log")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise FlowReportError("the routing log has no 'Complete detail routing' line (DRT-0198)")
    last = counts[-1]
    if not last.isdigit():
        raise FlowReportError(f"violation count '{last}' is not a whole number")
    return int(last)


def antenna_violations(text):
    """Net and pin violations of the last check_antennas after detailed routing (routing log)."""
    done = list(re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M))
    if not done:
        raise FlowReportError("the routing log has no 'Complete detail routing' line (DRT-0198)")
    after = text[done[-1].end():]
    counts = {}
    for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        found = re.findall(rf"^\[INFO {code}\] Found (\S+) {kind} violations\.\s*$", after, re.M)
        if not found:
            raise FlowReportError(f"no 'Found N {kind} violations' line ({code}) after detailed routing")
        if not found[-1].isdigit():
            raise FlowReportError(f"antenna {kind} count '{found[-1]}' is not a whole number")
        counts[kind] = int(found[-1])
    return counts


def clock_periods(text):
    """Clock periods (ns) from report_clock_properties: the lines under its header to a blank line."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split() == ["Clock", "Period", "Waveform"]]
    if len(starts) != 1:
        raise FlowReportError(f"{len(starts)} clock tables (report_clock_properties) in the corner report, 1 expected")
    start = starts[0] + 1
    if start >= len(lines) or not re.fullmatch(r"-+", lines[start].strip()):
        raise FlowReportError("the clock table has no dashed line under its header")
    periods = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) < 4:
            raise FlowReportError(f"clock line does not parse: '{line.strip()}'")
        try:
            period = float(fields[1])
        except ValueError:
            raise FlowReportError(f"clock period '{fields[1]}' of {fields[0]} is not a number") from None
        if not period > 0:
            raise FlowReportError(f"clock {fields[0]} has period {period}")
        if fields[0] in periods:
            raise FlowReportError(f"clock {fields[0]} given twice")
        periods[fields[0]] = period
    for clock in CLOCKS:
        if clock not in periods:
            raise FlowReportError(f"clock {clock} is not in the corner report's clock table")
    return periods


def corner_slacks(text, corner):
    """Worst slack (ns) of the max and min checks in one corner's report: {"max": s, "min": s}."""
    headers = list(re.finditer(r"^==== corner (\S+), path delay (\S+) ====\s*$", text, re.M))
    slacks = {}
    for index, header in enumerate(headers):
        if header.group(1) != corner:
            raise FlowReportError(f"the report of corner {corner} has a section of corner {header.group(1)}")
        delay = header.group(2)
        if delay not in ("max", "min"):
            raise FlowReportError(f"corner {corner}: a section has path delay '{delay}'")
        if delay in slacks:
            raise FlowReportError(f"corner {corner}, {delay}: section given twice")
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        section = text[header.end():end]
        if re.search(r"^No paths found\.", section, re.M):
            raise FlowReportError(f"corner {corner}, {delay}: no paths found")
        paths = re.split(r"^(?=Startpoint:)", section, flags=re.M)[1:]
        if not paths:
            raise FlowReportError(f"corner {corner}, {delay}: no path in the section")
        worst = None
        for path in paths:
            path_corner = re.search(r"^Corner: (\S+)\s*$", path, re.M)
            path_type = re.search(r"^Path Type: (\S+)\s*$", path, re.M)
            slack = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", path, re.M)
            if path_corner and path_corner.group(1) != corner:
                raise FlowReportError(f"corner {corner}, {delay}: a path of corner {path_corner.group(1)}")
            if not path_type or path_type.group(1) != delay:
                raise FlowReportError(f"corner {corner}, {delay}: a path without 'Path Type: {delay}'")
            if len(slack) != 1:
                raise FlowReportError(f"corner {corner}, {delay}: a path with {len(slack)} slack lines")
            value, verdict = slack[0]
            try:
                value = float(value)
            except ValueError:
                raise FlowReportError(f"corner {corner}, {delay}: slack '{value}' is not a number") from None
            if (verdict == "VIOLATED") != (value < 0):
                raise FlowReportError(f"corner {corner}, {delay}: slack {value} marked {verdict}")
            worst = value if worst is None else min(worst, value)
        slacks[delay] = worst
    for delay in ("max", "min"):
        if delay not in slacks:
            raise FlowReportError(f"no section for corner {corner}, path delay {delay}")
    return slacks


def worst_of_corners(slacks):
    """Worst setup and hold over the corners: (setup, hold) from {corner: {"max": s, "min": s}}."""
    for corner in CORNERS:
        if corner not in slacks:
            raise FlowReportError(f"no slack for corner {corner}")
    return (min(slacks[corner]["max"] for corner in CORNERS),
            min(slacks[corner]["min"] for corner in CORNERS))


def cell_count(text):
    """Instances of the final netlist less fill and taps (the last report_cell_usage table)."""
    reports = text.split("Cell type report:")
    if len(reports) < 2:
        raise FlowReportError("no 'Cell type report' (report_cell_usage) in the final report log")
    table = reports[-1]
    counts = {}
    for name in ("Total", "Fill cell", "Tap cell"):
        found = re.search(rf"^\s*{name}\s+(\S+)\s+\S+\s*$", table, re.M)
        if found is None:
            if name == "Total":
                raise FlowReportError("no 'Total' line in the cell usage report")
            counts[name] = 0
            continue
        if not found.group(1).isdigit():
            raise FlowReportError(f"cell usage '{name}' count '{found.group(1)}' is not a whole number")
        counts[name] = int(found.group(1))
    return counts["Total"] - counts["Fill cell"] - counts["Tap cell"]


def utilisation(text):
    """Core utilisation (%) from the last 'Design area' line."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", text, re.M)
    if not found:
        raise FlowReportError("no 'Design area' line in the final report log")
    try:
        return float(found[-1][1])
    except ValueError:
        raise FlowReportError(f"utilisation '{found[-1][1]}' is not a number") from None


def wall_seconds(text):
    found = re.fullmatch(r"\s*wall_seconds = (\d+)\s*", text)
    if not found:
        raise FlowReportError("the wall-time file does not read 'wall_seconds = N'")
    return int(found.group(1))


def figures(work):
    """All figures of one flow run in work (build/flow)."""
    work = Path(work)
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    route_log = read_text(logs / "5_2_route.log")
    drc = route_violations(route_log)
    antennas = antenna_violations(route_log)
    slacks, periods = {}, None
    for corner in CORNERS:
        text = read_text(reports / f"6_corner_{corner}.rpt")
        slacks[corner] = corner_slacks(text, corner)
        corner_periods = clock_periods(text)
        if periods is not None and corner_periods != periods:
            raise FlowReportError(f"the clocks of corner {corner} differ from the other corner's: {corner_periods}")
        periods = corner_periods
    setup, hold = worst_of_corners(slacks)
    final_log = read_text(logs / "6_report.log")
    result = {
        "violations": drc + antennas["net"] + antennas["pin"],
        "drc_violations": drc,
        "antenna_net_violations": antennas["net"],
        "antenna_pin_violations": antennas["pin"],
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner]["max"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner]["min"]
    for clock in CLOCKS:
        result[f"period_{clock}_ns"] = periods[clock]
    result["cells"] = cell_count(final_log)
    result["utilisation_pct"] = utilisation(final_log)
    result["wall_s"] = wall_seconds(read_text(work / "wall_time.txt"))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", action="store_true", help="read build/flow without running make flow")
    parser.add_argument("--work", default=str(FLOW_WORK), help="the flow's folder (default build/flow)")
    args = parser.parse_args()
    if not args.read:
        run = subprocess.run(["make", "-s", "-C", str(ROOT), "flow"])
        if run.returncode != 0:
            print(f"flow: make flow failed (exit {run.returncode})")
            return 1
    try:
        result = figures(args.work)
    except FlowReportError as error:
        print(f"flow: {error}")
        return 1
    print(f"flow: routed design in {args.work} (stock OpenROAD flow, ihp-sg13g2, slow and fast, 5 % derate)")
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
