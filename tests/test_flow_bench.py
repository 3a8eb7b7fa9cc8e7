import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CORNERS = """corner slow
worst slack max 0.4120
worst slack min 0.0710
corner fast
worst slack max 3.2500
worst slack min 0.1930
"""
ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 2}
FINISH = {"finish__design__instance__count__stdcell": 17000,
          "finish__design__instance__area__stdcell": 160000.5,
          "finish__design__core__area": 400000.0}


def write_flow(work, corners=CORNERS, route=ROUTE, finish=FINISH):
    reports, logs = flow.folders(work)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners is not None:
        (reports / "6_finish_corners.rpt").write_text(corners)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))


def test_figures_from_reports(tmp_path):
    write_flow(tmp_path)
    figures = flow.figures(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.412)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.071)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.25)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.193)
    assert figures["route_violations"] == 0
    assert figures["antenna_violations"] == 2
    assert figures["cells"] == 17000
    assert figures["core_area_um2"] == pytest.approx(400000.0)


def test_corners_in_either_order(tmp_path):
    swapped = "\n".join(CORNERS.splitlines()[3:] + CORNERS.splitlines()[:3]) + "\n"
    write_flow(tmp_path, corners=swapped)
    figures = flow.figures(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.412)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.25)


def test_negative_slack_keeps_its_sign(tmp_path):
    write_flow(tmp_path, corners=CORNERS.replace("max 0.4120", "max -1.2500"))
    assert flow.figures(tmp_path)["setup_slack_slow_ns"] == pytest.approx(-1.25)


@pytest.mark.parametrize("corners", [
    None,
    CORNERS.replace("worst slack min 0.0710\n", ""),
    CORNERS.replace("corner fast\n", ""),
    CORNERS.replace("worst slack max 3.2500", "worst slack max INF"),
    CORNERS + "worst slack max 1.0\n",
    CORNERS.replace("corner fast", "corner typical"),
    "",
])
def test_bad_corner_report_fails(tmp_path, corners):
    write_flow(tmp_path, corners=corners)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("route, finish", [
    (None, FINISH),
    (ROUTE, None),
    ({"detailedroute__antenna__violating__nets": 0}, FINISH),
    ({**ROUTE, "detailedroute__route__drc_errors": "ERR"}, FINISH),
])
def test_missing_or_garbled_metrics_fail(tmp_path, route, finish):
    write_flow(tmp_path, route=route, finish=finish)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_unreadable_metrics_fail(tmp_path):
    write_flow(tmp_path)
    _, logs = flow.folders(tmp_path)
    (logs / "6_report.json").write_text("{not json")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
