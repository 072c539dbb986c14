"""Figures of the phase generator's flow run: python3 -m meas.flow WORK."""

import json
import math
import re
import sys
from pathlib import Path

from .errors import MeasError

DRC_KEY = "detailedroute__route__drc_errors"
TIMING = ("setup_slack_ns", "hold_slack_ns")
NO_PATH_NS = 1e6                 # OpenSTA's worst slack with no path timed is 1e30
POWER = ("area_um2", "die_area_um2", "power_uw")


def route_violations(metrics, drc_report):
    """Violations left by the detailed router: its last count in the flow's
    metrics (5_2_route.json), which its DRC report (one "violation type"
    entry a violation) must agree with."""
    try:
        data = json.loads(Path(metrics).read_text())
    except (OSError, ValueError) as err:
        raise MeasError(f"{metrics}: {err}") from err
    count = data.get(DRC_KEY) if isinstance(data, dict) else None
    if type(count) is not int or count < 0:
        raise MeasError(f"{metrics}: no count {DRC_KEY}")
    try:
        text = Path(drc_report).read_text()
    except OSError as err:
        raise MeasError(f"{drc_report}: {err}") from err
    listed = sum(1 for line in text.splitlines() if line.strip().startswith("violation type"))
    if listed != count:
        raise MeasError(f"{drc_report} lists {listed} violations, the metrics {count}")
    return count


def read_report(path, names):
    """{name: value} from the lines "NAME VALUE" of flow/report.tcl's log;
    each name exactly once, with a finite number."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise MeasError(f"{path}: {err}") from err
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\b(.*)$", text, re.M)
        if len(lines) != 1:
            raise MeasError(f"{path}: {len(lines)} lines of {name}, not one")
        try:
            value = float(lines[0])
        except ValueError as err:
            raise MeasError(f"{path}: unreadable {name}{lines[0]}") from err
        if not math.isfinite(value):
            raise MeasError(f"{path}: {name} is {value}")
        if name.endswith("_slack_ns") and abs(value) > NO_PATH_NS:
            raise MeasError(f"{path}: {name} is {value}, so no path was timed")
        found[name] = value
    return found


def flow_figures(work):
    """Every figure of a flow run in the folder work."""
    work = Path(work)
    figures = {"route_violations": route_violations(
        work / "logs/sky130hd/phasegen/base/5_2_route.json",
        work / "reports/sky130hd/phasegen/base/5_route_drc.rpt")}
    for corner in ("slow", "fast"):
        for name, value in read_report(work / f"timing_{corner}.log", TIMING).items():
            figures[name.replace("_ns", f"_{corner}_ns")] = value
    figures.update(read_report(work / "power_typical.log", POWER))
    return figures


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m meas.flow WORK")
    for key, value in flow_figures(sys.argv[1]).items():
        print(f"{key} = {value:.6g}")
