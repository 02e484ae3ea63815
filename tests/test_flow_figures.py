import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

REPORT = """Startpoint: sel[2]
             0.7093   slack (MET)
Warning: nothing
worst slack max {setup}
worst slack min {hold}
"""


def make_run(tmp_path, slow=(0.7, 0.3), fast=(1.2, 0.1), drc=0, antenna=0):
    route = tmp_path / flow_figures.ROUTE_LOG
    route.parent.mkdir(parents=True)
    route.write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 25,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    (tmp_path / "sta").mkdir()
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (tmp_path / "sta" / f"{corner}.rpt").write_text(REPORT.format(setup=setup, hold=hold))
    return tmp_path


def printed(capsys, work):
    code = flow_figures.main(["flow_figures.py", str(work)])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_run(tmp_path, capsys):
    code, figures = printed(capsys, make_run(tmp_path, drc=3, antenna=2))
    assert code == 0
    assert figures == {"route_violations": "5", "setup_slack_ns": "0.7000", "hold_slack_ns": "0.1000"}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((0.7, 0.3), (1.2, 0.1), 0.7, 0.1),
    ((1.2, 0.1), (0.7, 0.3), 0.7, 0.1),
    ((-0.4, 0.2), (0.5, -0.05), -0.4, -0.05),
])
def test_worst_of_both_corners(tmp_path, capsys, slow, fast, setup, hold):
    code, figures = printed(capsys, make_run(tmp_path, slow, fast))
    assert code == 0
    assert float(figures["setup_slack_ns"]) == setup
    assert float(figures["hold_slack_ns"]) == hold


def test_missing_report_prints_no_slack(tmp_path, capsys):
    work = make_run(tmp_path)
    (work / "sta" / "fast.rpt").unlink()
    code, figures = printed(capsys, work)
    assert code == 1
    assert set(figures) == {"route_violations"}


def test_missing_route_log_prints_no_count(tmp_path, capsys):
    work = make_run(tmp_path)
    (work / flow_figures.ROUTE_LOG).unlink()
    code, figures = printed(capsys, work)
    assert code == 1
    assert "route_violations" not in figures


@pytest.mark.parametrize("text", [
    "worst slack max 0.5\n",
    "worst slack max 0.5\nworst slack min 0.1 ns extra\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 0.5\nworst slack min nan\n",
    "worst slack max 0.5\nworst slack max 0.4\nworst slack min 0.1\n",
    "worst slack max 0,5\nworst slack min 0.1\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        flow_figures.read_slacks(text)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(ValueError):
        flow_figures.read_route_violations(json.dumps(metrics))


def test_route_log_that_is_not_json_fails():
    with pytest.raises(ValueError):
        flow_figures.read_route_violations("Number of violations = 0.")
