import re
import sys
from pathlib import Path

from measure.waveform import MeasureError, report

FLOW_REPORTS = Path("reports/ihp-sg13g2/sar_logic/base")
FLOW_LOGS = Path("logs/ihp-sg13g2/sar_logic/base")
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time\s*$")
EXTERNAL = re.compile(rf"^\s*(?:\S+\s+)*?{NUMBER}\s+{NUMBER}\s+[\^v]\s+input external delay\s*$")
ROUTE_DRC = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\S+%\s*$")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text()


# TIMING PATHS
def timing_paths(path):
    """Slack, arrival and input delay of each path in an OpenSTA report_checks report."""
    blocks = re.split(r"^Startpoint: ", read_report(path), flags=re.M)[1:]
    if not blocks:
        raise MeasureError(f"{path}: no timing path")
    paths = []
    for block in blocks:
        lines = block.splitlines()
        slack = [SLACK.match(line) for line in lines if "slack" in line]
        arrival = [ARRIVAL.match(line) for line in lines if "data arrival time" in line]
        external = [EXTERNAL.match(line) for line in lines if "input external delay" in line]
        if len(slack) != 1 or not all(slack) or not arrival or not all(arrival) or not all(external):
            raise MeasureError(f"{path}: unparsed path from {lines[0]}")
        if len(external) > 1:
            raise MeasureError(f"{path}: two input delays on the path from {lines[0]}")
        paths.append({
            "start": lines[0].split()[0],
            "slack": float(slack[0].group(1)),
            "arrival": float(arrival[0].group(1)),
            "port_time": float(external[0].group(2)) if external else 0.0,
        })
    return paths


def worst_slack(paths):
    return min(path["slack"] for path in paths)


# ROUTING
def route_violations(folder):
    """Routing DRC markers left by the detailed router plus nets that break the antenna rule."""
    log = read_report(folder / FLOW_LOGS / "5_2_route.log")
    counts = ROUTE_DRC.findall(log)
    antenna = ANTENNA.findall(log)
    if not counts or not antenna:
        raise MeasureError("route log holds no final DRC or antenna count")
    # the last count of each is the final one, and the DRC report lists the same markers
    drc = read_report(folder / FLOW_REPORTS / "5_route_drc.rpt")
    markers = len(re.findall(r"^violation type:", drc, flags=re.M))
    if markers != int(counts[-1]):
        raise MeasureError(f"DRC report lists {markers} markers against {counts[-1]} in the route log")
    return markers + int(antenna[-1])


# POWER
def total_power(path):
    totals = [POWER_TOTAL.match(line) for line in read_report(path).splitlines() if line.startswith("Total")]
    if len(totals) != 1 or not totals[0]:
        raise MeasureError(f"{path}: no total power")
    return float(totals[0].group(4))


def flow_figures(folder):
    folder = Path(folder)
    sta = folder / "sta"
    corners = {
        corner: {name: timing_paths(sta / corner / f"{name}.rpt")
                 for name in ("setup", "hold", "cmp_setup", "cmp_hold", "drivers")}
        for corner in CORNERS
    }
    cmp_setup = corners["slow"]["cmp_setup"]
    for path in cmp_setup:
        if path["start"] != "cmp":
            raise MeasureError(f"cmp report starts at {path['start']}")
    return {
        "violations": route_violations(folder),
        "setup_slack_ns": min(worst_slack(corners[corner]["setup"]) for corner in CORNERS),
        "hold_slack_ns": min(worst_slack(corners[corner]["hold"]) for corner in CORNERS),
        "cmp_margin_ns": worst_slack(cmp_setup),
        "cmp_hold_ns": min(worst_slack(corners[corner]["cmp_hold"]) for corner in CORNERS),
        "driver_margin_ns": min(worst_slack(corners[corner]["drivers"]) for corner in CORNERS),
        "cmp_arrival_ns": max(path["arrival"] - path["port_time"] for path in cmp_setup),
        "power_uw": total_power(sta / "typ" / "power.rpt") * 1e6,
    }


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/flow"
    try:
        report(flow_figures(folder))
    except MeasureError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
