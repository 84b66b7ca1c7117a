#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError  # noqa: E402
from measure.flow import check_corners, read_metrics, route_violations, worst_slacks  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
STEPS = "ihp-sg13g2/wake_seq/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run_flow(work, log):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no OpenROAD flow Makefile")

    # A fresh work folder each time, because make would otherwise keep stale steps.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"SCILA_ROOT={ROOT}",
               "NUM_CORES=1", "finish"]
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow exited with {result.returncode} (log {log}):\n{tail}")
    return time.monotonic() - start


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow"))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    try:
        seconds = run_flow(work, folder / "flow.log")
        logs, reports = work / "logs" / STEPS, work / "reports" / STEPS

        check_corners(read_file(reports / "6_finish.rpt"), CORNERS)
        setup, hold = worst_slacks(read_metrics(logs / "6_report.json"))
        violations = route_violations(read_metrics(logs / "5_2_route.json"), read_file(reports / "5_route_drc.rpt"))
    except (FlowError, MeasureError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"# stock flow in {seconds:.0f} s, worst slack over the {' and '.join(CORNERS)} corners after routing")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
