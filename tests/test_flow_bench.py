import json
import shutil
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def work_tree(folder, slow="sta_slow.rpt", fast="sta_fast.rpt", route="5_2_route.json",
              report="6_report.json"):
    logs = folder / "logs" / flow.VARIANT
    reports = folder / "reports" / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, target in ((slow, reports / "sta_slow.rpt"), (fast, reports / "sta_fast.rpt"),
                         (route, logs / "5_2_route.json"), (report, logs / "6_report.json")):
        if name:
            shutil.copy(CASES / name, target)
    return folder


# KNOWN ANSWERS
def test_corner_figures():
    slow = flow.corner_report(CASES / "sta_slow.rpt", "slow")
    assert slow["setup_slack_ns"] == pytest.approx(1.2345)
    assert slow["hold_slack_ns"] == pytest.approx(0.1234)
    assert (slow["max_slew_violations"], slow["max_capacitance_violations"],
            slow["max_fanout_violations"]) == (2, 1, 0)


def test_negative_slack_stays_negative():
    fast = flow.corner_report(CASES / "sta_fast.rpt", "fast")
    assert fast["setup_slack_ns"] == pytest.approx(-0.5)
    assert fast["hold_slack_ns"] == pytest.approx(0.05)


def test_whole_tree(tmp_path):
    figures = flow.measure(work_tree(tmp_path))
    assert figures["route_violations"] == 4
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.2345)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.1234)
    assert figures["setup_slack_fast_ns"] == pytest.approx(-0.5)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.05)
    assert figures["cells"] == 5659
    assert figures["core_area_um2"] == pytest.approx(101741)
    assert figures["die_area_um2"] == pytest.approx(103761)
    assert figures["utilization_pct"] == pytest.approx(44.2305)


# WORSE CORNER FOR EACH KIND
def test_drv_takes_the_worse_corner_in_both_orders(tmp_path):
    forward = flow.measure(work_tree(tmp_path / "forward"))
    assert forward["max_slew_violations"] == 2
    assert forward["max_capacitance_violations"] == 3
    assert forward["drv_violations"] == 5

    # the same counts with the corners' numbers swapped
    swapped = tmp_path / "swapped"
    work_tree(swapped)
    reports = swapped / "reports" / flow.VARIANT
    for corner, other in (("slow", "fast"), ("fast", "slow")):
        text = (CASES / f"sta_{other}.rpt").read_text()
        numbers = [line for line in text.splitlines() if "_violations " in line]
        own = (CASES / f"sta_{corner}.rpt").read_text().splitlines()
        own = [line for line in own if "_violations " not in line]
        own[4:4] = numbers
        (reports / f"sta_{corner}.rpt").write_text("\n".join(own) + "\n")
    figures = flow.measure(swapped)
    assert figures["max_slew_violations"] == 2
    assert figures["max_capacitance_violations"] == 3
    assert figures["drv_violations"] == 5


def test_printed_figures(tmp_path, capsys):
    assert flow.main(["--work", str(work_tree(tmp_path))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if " = " in line)
    assert float(lines["setup_slack_fast_ns"]) == pytest.approx(-0.5)
    assert int(lines["drv_violations"]) == 5
    assert int(lines["route_violations"]) == 4
    assert "bench_minutes" in lines


# BROKEN REPORTS
@pytest.mark.parametrize("missing", ["slow", "fast", "route", "report"])
def test_missing_report_fails(tmp_path, missing, capsys):
    work_tree(tmp_path, **{missing: None})
    with pytest.raises(flow.ReportError, match="no report"):
        flow.measure(tmp_path)
    assert flow.main(["--work", str(tmp_path)]) == 1
    assert "flow:" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("sta_slow_garbled.rpt", "unparsed line"),
    ("sta_slow_cut.rpt", "cut short"),
    ("sta_slow_no_hold.rpt", "0 lines of hold slack"),
    ("sta_slow_repeated.rpt", "2 lines of max_fanout"),
    ("sta_fast.rpt", "not a report of corner slow"),
])
def test_broken_corner_report_fails(case, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.corner_report(CASES / case, "slow")


def test_cut_route_metrics_fail(tmp_path):
    work_tree(tmp_path, route="5_2_route_cut.json")
    with pytest.raises(flow.ReportError, match="not JSON"):
        flow.measure(tmp_path)


def test_missing_metric_fails(tmp_path):
    path = tmp_path / "6_report.json"
    metrics = json.loads((CASES / "6_report.json").read_text())
    del metrics["finish__design__core__area"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.ReportError, match="no number for finish__design__core__area"):
        flow.design_size(path)
