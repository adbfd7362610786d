# ============================================================================
# test_flow_report.py    figures read from the logic's flow reports
# ============================================================================

import json

import pytest

from bucvtc import flow_report

TABLE = """\
corner   check  slack_ns
slow     setup  -2.4500
slow     hold   0.6509
fast     setup  1.3948
fast     hold   0.1860
"""

METRICS = {
    "detailedroute__route__drc_errors__iter:0": 65,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna_diodes_count": 0,
}


def table(*rows):
    return "corner check slack_ns\n" + "".join(f"{corner} {check} {value}\n" for corner, check, value in rows)


def work_folder(tmp_path, slack_text=TABLE, metrics_text=json.dumps(METRICS)):
    reports = tmp_path / "reports" / flow_report.DESIGN
    logs = tmp_path / "logs" / flow_report.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack_text is not None:
        (reports / "6_corner_slack.rpt").write_text(slack_text)
    if metrics_text is not None:
        (logs / "5_2_route.json").write_text(metrics_text)
    return tmp_path


# ---- slack table ----------------------------------------------------------------

def test_slack_table_known_answer():
    slacks = flow_report.corner_slacks(TABLE)
    assert slacks == {("slow", "setup"): -2.45, ("slow", "hold"): 0.6509,
                      ("fast", "setup"): 1.3948, ("fast", "hold"): 0.186}
    assert flow_report.worst_slacks(slacks) == {"setup": -2.45, "hold": 0.186}


def test_worst_slack_in_both_orders():
    slow_first = table(("slow", "setup", "0.30"), ("slow", "hold", "0.50"),
                       ("fast", "setup", "1.20"), ("fast", "hold", "0.10"))
    fast_first = table(("fast", "setup", "1.20"), ("fast", "hold", "0.10"),
                       ("slow", "setup", "0.30"), ("slow", "hold", "0.50"))
    for text in (slow_first, fast_first):
        assert flow_report.worst_slacks(flow_report.corner_slacks(text)) == {"setup": 0.30, "hold": 0.10}

    swapped = table(("slow", "setup", "1.20"), ("slow", "hold", "0.10"),
                    ("fast", "setup", "0.30"), ("fast", "hold", "0.50"))
    assert flow_report.worst_slacks(flow_report.corner_slacks(swapped)) == {"setup": 0.30, "hold": 0.10}


def test_negative_slack_is_the_worst():
    text = table(("slow", "setup", "-0.02"), ("slow", "hold", "0.40"),
                 ("fast", "setup", "0.02"), ("fast", "hold", "-0.40"))
    assert flow_report.worst_slacks(flow_report.corner_slacks(text)) == {"setup": -0.02, "hold": -0.40}


def test_missing_corner_fails():
    text = table(("slow", "setup", "0.30"), ("slow", "hold", "0.50"))
    with pytest.raises(flow_report.FlowReportError, match="fast"):
        flow_report.worst_slacks(flow_report.corner_slacks(text))
    text = table(("slow", "setup", "0.30"), ("slow", "hold", "0.50"), ("fast", "setup", "1.20"))
    with pytest.raises(flow_report.FlowReportError, match="hold at fast"):
        flow_report.worst_slacks(flow_report.corner_slacks(text))


@pytest.mark.parametrize("text", [
    "",
    "slow setup 0.30\n",
    table(("slow", "setup", "0.3O")),
    table(("slow", "setup", "nan")),
    table(("slow", "setup", "1e30")),
    table(("slow", "recovery", "0.30")),
    table(("slow", "setup", "0.30"), ("slow", "setup", "0.20")),
    TABLE + "slow setup\n",
    TABLE + "Error: no scene slow\n",
])
def test_garbled_slack_table_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.corner_slacks(text)


# ---- route metrics -------------------------------------------------------------

def test_route_violations_known_answer():
    assert flow_report.route_violations(METRICS) == 0
    metrics = dict(METRICS, **{"detailedroute__route__drc_errors": 3,
                               "detailedroute__antenna__violating__nets": 2})
    assert flow_report.route_violations(metrics) == 5


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    dict(METRICS, **{"detailedroute__route__drc_errors": "0"}),
    dict(METRICS, **{"detailedroute__route__drc_errors": 0.5}),
    dict(METRICS, **{"detailedroute__route__drc_errors": -1}),
    dict(METRICS, **{"detailedroute__antenna__violating__nets": None}),
    [0, 0],
])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(metrics)


# ---- command ---------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys):
    work = work_folder(tmp_path)
    (work / "run.txt").write_text("wall_s  180\ncpu_s   275.5\nthreads 2\n")
    flow_report.main(["--work", str(work)])
    output = capsys.readouterr().out
    assert "route_violations = 0\n" in output
    assert "setup_slack_ns = -2.4500\n" in output
    assert "hold_slack_ns = 0.1860\n" in output
    assert "setup_slack_fast_ns = 1.3948\n" in output
    assert "flow: wall_s 180, cpu_s 275.5, threads 2" in output


@pytest.mark.parametrize("change", [
    {"slack_text": None},
    {"metrics_text": None},
    {"metrics_text": "{\"detailedroute__route__drc_errors\": 0,"},
    {"slack_text": "corner check slack_ns\n"},
])
def test_command_fails_without_a_report(tmp_path, capsys, change):
    work = work_folder(tmp_path, **change)
    with pytest.raises(SystemExit) as stop:
        flow_report.main(["--work", str(work)])
    assert stop.value.code not in (0, None)
    assert "= " not in capsys.readouterr().out
