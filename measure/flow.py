"""Slack and routing figures from the stock OpenROAD flow's own metrics and reports."""
import json
import math
import re
from pathlib import Path

from measure.common import MeasureError

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
ROUTE_KEY = "detailedroute__route__drc_errors"
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$", re.M)
VIOLATION_LINE = re.compile(r"^violation type: ", re.M)


def read_metrics(path):
    """One step's metrics file (logs/.../STEP.json) as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key):
    """A finite number under key, never a default."""
    if key not in metrics:
        raise MeasureError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"metric {key} is not a finite number: {value!r}")
    return float(value)


def worst_slacks(metrics):
    """Setup and hold worst slack in ns, each the worst over every corner the flow loaded."""
    return number(metrics, SETUP_KEY), number(metrics, HOLD_KEY)


def route_violations(metrics, drc_report):
    """Violations left after detailed routing, checked against the router's own DRC report."""
    count = number(metrics, ROUTE_KEY)
    if count != int(count) or count < 0:
        raise MeasureError(f"metric {ROUTE_KEY} is not a count: {count}")
    listed = len(VIOLATION_LINE.findall(drc_report))
    if listed != count:
        raise MeasureError(f"{ROUTE_KEY} is {int(count)} but the DRC report lists {listed}")
    return int(count)


def check_corners(report, corners):
    """Require every corner to appear in the final report's paths or power."""
    seen = set(CORNER_LINE.findall(report))
    missing = [corner for corner in corners if corner not in seen]
    if missing:
        raise MeasureError(f"corner {', '.join(missing)} is missing from the final report")
