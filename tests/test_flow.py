import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

GOOD = (CASES / "flow_corner_slack.rpt").read_text()


def finish_metrics():
    return json.loads((CASES / "flow_finish.json").read_text())


def test_known_answer():
    found = flow.corner_slack(GOOD)
    assert flow.worst(found, "setup") == (3.8136, "slow", "comp", "code[8]$_DFFE_PN0P_/D")
    assert flow.worst(found, "hold") == (
        0.2912, "fast", "data[2]$_DFFE_PN0P_/Q", "data[2]$_DFFE_PN0P_/D")


def test_other_corner_worse():
    found = flow.corner_slack((CASES / "flow_corner_slack_reversed.rpt").read_text())
    assert flow.worst(found, "setup")[:2] == (-0.4, "fast")
    assert flow.worst(found, "hold")[:2] == (-0.03, "slow")


def test_lines_in_any_order():
    lines = GOOD.splitlines()
    assert flow.corner_slack("\n".join(reversed(lines))) == flow.corner_slack(GOOD)


@pytest.mark.parametrize("drop", [0, 1, 2, 3])
def test_missing_line(drop):
    lines = GOOD.splitlines()
    del lines[drop]
    with pytest.raises(flow.BenchError):
        flow.corner_slack("\n".join(lines))


@pytest.mark.parametrize(
    "extra",
    [
        "fast hold 0.5000 a/Q b/D",
        "typical setup 1.0000 a/Q b/D",
        "slow recovery 1.0000 a/Q b/D",
        "slow setup 1.0000 a/Q",
        "slow setup nan a/Q b/D",
    ],
)
def test_bad_line(extra):
    with pytest.raises(flow.BenchError):
        flow.corner_slack(GOOD + extra + "\n")


def test_garbled_report():
    with pytest.raises(flow.BenchError):
        flow.corner_slack((CASES / "flow_corner_slack_garbled.rpt").read_text())


def test_empty_report():
    with pytest.raises(flow.BenchError):
        flow.corner_slack("")


def test_route_violations_add_antenna_nets():
    assert flow.route_violations(flow.read_json(CASES / "flow_route.json")) == 3


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
@pytest.mark.parametrize("value", [None, -1, 1.5, "0", True])
def test_route_metric_not_a_count(key, value):
    metrics = flow.read_json(CASES / "flow_route.json")
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with pytest.raises(flow.BenchError):
        flow.route_violations(metrics)


def test_garbled_metrics():
    with pytest.raises(flow.BenchError):
        flow.read_json(CASES / "flow_route_garbled.json")


def test_missing_metrics(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read_json(tmp_path / "5_2_route.json")


def test_report_agrees_with_metrics():
    flow.agree(flow.corner_slack(GOOD), finish_metrics())


def test_setup_and_hold_swapped_in_metrics():
    metrics = finish_metrics()
    metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"] = (
        metrics["finish__timing__hold__ws"], metrics["finish__timing__setup__ws"])
    with pytest.raises(flow.BenchError):
        flow.agree(flow.corner_slack(GOOD), metrics)


def test_metrics_lack_slack():
    metrics = finish_metrics()
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(flow.BenchError):
        flow.agree(flow.corner_slack(GOOD), metrics)


def work_tree(tmp_path):
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_finish.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    return logs, reports


def test_figures(tmp_path):
    work_tree(tmp_path)
    found = flow.figures(tmp_path)
    assert found["route_violations"] == 3
    assert found["setup"][:2] == (3.8136, "slow")
    assert found["hold"][:2] == (0.2912, "fast")
    assert found["cells"] == 175


@pytest.mark.parametrize("lost", ["logs/5_2_route.json", "logs/6_report.json", "reports/6_corner_slack.rpt"])
def test_figures_missing_file(tmp_path, lost):
    work_tree(tmp_path)
    folder, name = lost.split("/")
    (tmp_path / folder / flow.STAGE / name).unlink()
    with pytest.raises(flow.BenchError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("script", ["exit 3\n", "exit 0\n"])
def test_failed_or_empty_flow_prints_no_figure(tmp_path, monkeypatch, capsys, script):
    run_script = tmp_path / "run.sh"
    run_script.write_text(script)
    monkeypatch.setattr(flow, "RUN_SCRIPT", run_script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow.main() == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out + printed.err
