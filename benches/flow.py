"""Routed sq_logic from the stock OpenROAD flow: routing and electrical violations, slack
at each Liberty corner, cells and area, read from the flow's own reports."""

import argparse
import json
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from quad import print_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VARIANT = Path("sky130hd", "sq_logic", "base")
CORNERS = ("slow", "fast")
DRV_KINDS = ("max_slew", "max_capacitance", "max_fanout")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = (["route_violations", "drv_violations"] + [f"{kind}_violations" for kind in DRV_KINDS]
           + [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
           + ["cells", "core_area_um2", "die_area_um2", "cell_area_um2", "utilization_pct"])


class ReportError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: no report ({error.strerror})") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    return value


def labelled(text, pattern, what, path):
    """The number on the one line that starts with pattern. A label that is
    missing, repeated or followed by anything but a number fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(pattern, line.strip())]
    if len(lines) != 1:
        raise ReportError(f"{path}: {len(lines)} lines of {what}, expected exactly one")
    match = re.fullmatch(pattern + rf"\s+({NUMBER})", lines[0])
    if not match:
        raise ReportError(f"{path}: unparsed line '{lines[0]}'")
    return float(match.group(1))


# ROUTING
def route_violations(path):
    """Violations left by the detailed router, from the route step's metrics."""
    metrics = read_metrics(path)
    count = metric(metrics, "detailedroute__route__drc_errors", path)
    if count < 0 or count != int(count):
        raise ReportError(f"{path}: violation count {count} is not a count")
    return int(count)


# ONE CORNER
def corner_report(path, corner):
    """Worst setup and hold slack (ns) and violation counts from the flow's
    OpenSTA report of one corner."""
    text = read_text(path)
    heading = re.search(r"^corner (\S+)", text, re.MULTILINE)
    if not heading or heading.group(1) != corner:
        raise ReportError(f"{path}: not a report of corner {corner}")
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip() != f"end of corner {corner}":
        raise ReportError(f"{path}: cut short, no end line")
    figures = {
        "setup_slack_ns": labelled(text, r"worst slack max", "setup slack", path),
        "hold_slack_ns": labelled(text, r"worst slack min", "hold slack", path),
    }
    for kind in DRV_KINDS:
        count = labelled(text, rf"{kind}_violations", f"{kind} violations", path)
        if count < 0 or count != int(count):
            raise ReportError(f"{path}: {kind} violations {count} is not a count")
        figures[f"{kind}_violations"] = int(count)
    return figures


# DESIGN SIZE
def design_size(path):
    metrics = read_metrics(path)
    return {
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell", path)),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell", path),
        "core_area_um2": metric(metrics, "finish__design__core__area", path),
        "die_area_um2": metric(metrics, "finish__design__die__area", path),
        "utilization_pct": 100 * metric(metrics, "finish__design__instance__utilization", path),
    }


def measure(work):
    """Every figure from the reports under the flow's work folder."""
    work = Path(work)
    logs, reports = work / "logs" / VARIANT, work / "reports" / VARIANT
    figures = {"route_violations": route_violations(logs / "5_2_route.json")}
    corners = {corner: corner_report(reports / f"sta_{corner}.rpt", corner) for corner in CORNERS}
    for corner, report in corners.items():
        figures[f"setup_slack_{corner}_ns"] = report["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = report["hold_slack_ns"]

    # A pin that breaks a limit at either corner counts, so each kind takes
    # its worse corner.
    for kind in DRV_KINDS:
        figures[f"{kind}_violations"] = max(report[f"{kind}_violations"]
                                            for report in corners.values())
    figures["drv_violations"] = sum(figures[f"{kind}_violations"] for kind in DRV_KINDS)
    figures.update(design_size(logs / "6_report.json"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        figures = measure(args.work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("# slow is ss_100C_1v60 at 1.60 V, below the specification's 1.71 V, "
          "and fast is ff_n40C_1v95")
    print_figures(figures, FIGURES)
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
