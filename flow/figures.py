#!/usr/bin/env python3
# ------------------------------------------------------------------
# figures.py: the sequencer flow's figures from its reports
# ------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

DESIGN = "sky130hd/ook_seq/base"
CORNERS = ("slow", "fast")
FAST_NOTE = "fast Liberty at 1.95 V, 0.03 V under the logic range's 1.98 V"

# Liberty corners of the power report: the figure's name and the corner's voltage
POWER_CORNERS = {"tt": ("tt", 1.80), "ss_100C_1v60": ("ss_hot", 1.60),
                 "ff_n40C_1v95": ("ff_cold", 1.95), "ff_100C_1v95": ("ff_hot", 1.95)}
VDDL_MAX = 1.98


class FlowError(Exception):
    pass


# ---- reports

def metric(path, name):
    try:
        values = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise FlowError(f"{path}: {err}") from None
    if name not in values:
        raise FlowError(f"{path}: no metric {name}")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {name} is not a count: {value!r}")
    return value


def route_violations(logs, reports):
    count = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    path = reports / "5_route_drc.rpt"
    try:
        listed = len(re.findall(r"^violation type:", path.read_text(), re.M))
    except OSError as err:
        raise FlowError(f"{path}: {err}") from None
    if listed != count:
        raise FlowError(f"{path} lists {listed} violations, the route's metric {count}")
    return count


def antenna_violations(logs, reports):
    path = reports / "drt_antennas.log"
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")


def worst_slack(path, corner):
    try:
        text = path.read_text()
    except OSError as err:
        raise FlowError(f"{path}: {err}") from None
    corners = set(re.findall(r"^Corner: (\S+)\s*$", text, re.M))
    if corners != {corner}:
        raise FlowError(f"{path}: paths of corner {sorted(corners)}, not {corner}")
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        m = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not m:
            raise FlowError(f"{path}: unread slack line {line.strip()!r}")
        slacks.append(float(m.group(1)))
    if not slacks:
        raise FlowError(f"{path}: no path")
    return min(slacks)


def on_state_power(path):
    """Total power of each Liberty corner in OpenSTA's report_power output, in mW."""
    try:
        text = path.read_text()
    except OSError as err:
        raise FlowError(f"{path}: {err}") from None
    m = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not m:
        raise FlowError(f"{path}: no activity annotation")
    if int(m.group(1)):
        raise FlowError(f"{path}: {m.group(1)} pins without activity from the on-state run")
    totals, corner = {}, None
    for line in text.splitlines():
        if line.startswith("corner "):
            corner = line.split()[1]
        elif line.startswith("Total"):
            fields = line.split()
            if corner is None or corner in totals:
                raise FlowError(f"{path}: a Total line without its own corner")
            try:
                totals[corner] = float(fields[4]) * 1e3
            except (IndexError, ValueError):
                raise FlowError(f"{path}: unread Total line {line.strip()!r}") from None
            if not totals[corner] > 0:
                raise FlowError(f"{path}: corner {corner} draws no power")
    if set(totals) != set(POWER_CORNERS):
        raise FlowError(f"{path}: corners {sorted(totals)}, not {sorted(POWER_CORNERS)}")
    result = {f"p_on_{POWER_CORNERS[c][0]}_mw": p for c, p in totals.items()}
    top = max(v for _, v in POWER_CORNERS.values())
    result["p_on_mw"] = max(totals.values()) * (VDDL_MAX / top) ** 2
    return result


def figures(work):
    work = Path(work)
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    result = {
        "route_violations": route_violations(logs, reports),
        "antenna_violations": antenna_violations(logs, reports),
    }
    for check in ("setup", "hold"):
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = worst_slack(reports / f"6_finish_{check}_{corner}.rpt", corner)
    result.update(on_state_power(work / "power.log"))
    return result


# ---- command line

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args()
    try:
        values = figures(args.work)
    except FlowError as err:
        sys.exit(f"figures.py: {err}")
    print(f"route_violations = {values['route_violations']}")
    print(f"antenna_violations = {values['antenna_violations']}")
    print(f"setup_slack_slow_ns = {values['setup_slack_slow_ns']:.4f}")
    print(f"hold_slack_slow_ns = {values['hold_slack_slow_ns']:.4f}")
    print(f"note: {FAST_NOTE}")
    print(f"setup_slack_fast_ns = {values['setup_slack_fast_ns']:.4f}")
    print(f"hold_slack_fast_ns = {values['hold_slack_fast_ns']:.4f}")
    for name, _ in POWER_CORNERS.values():
        print(f"p_on_{name}_mw = {values[f'p_on_{name}_mw']:.5f}")
    # dynamic power scales with the supply's square
    print("note: p_on_mw is the highest corner scaled by (1.98 / 1.95)^2")
    print(f"p_on_mw = {values['p_on_mw']:.5f}")


if __name__ == "__main__":
    main()
