import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

DRC_TWO = """violation type: Metal Spacing
\tsrcs: net:_0614_ net:net44
\tbbox = (24.5400, 126.8750) - (24.7550, 126.9200) on Layer met1
violation type: Short
\tsrcs: net:diff2\\[13\\] net:dly3\\[12\\]
\tbbox = (33.8800, 88.3900) - (34.0000, 88.4550) on Layer met2
"""


def corners_text(setup_slow=41.25, hold_slow=0.93, setup_fast=56.92, hold_fast=0.28, unrouted="0", derate=0.5):
    slacks = {"setup_slow": setup_slow, "hold_slow": hold_slow, "setup_fast": setup_fast, "hold_fast": hold_fast}
    lines = [f"{name}_ns = {value:.4f}" for name, value in slacks.items()]
    lines += [f"{name}_no_derate_ns = {value + derate:.4f}" for name, value in slacks.items()]
    return "\n".join(lines + [f"unrouted_nets = {unrouted}"]) + "\n"


def flow_folder(tmp_path, corners=None, drc="", drc_metric=0, setup_ws=41.25, hold_ws=0.28):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corners_text() if corners is None else corners)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_metric}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws,
        "finish__design__instance__count__stdcell": 1427, "finish__design__core__area": 23682.7}))
    return tmp_path


def write(tmp_path, text):
    path = tmp_path / "report.rpt"
    path.write_text(text)
    return path


# SLACK

def test_clean_run_gives_its_figures(tmp_path):
    result = flow.figures(flow_folder(tmp_path))
    assert result["slack_ns"] == pytest.approx(0.28)
    assert result["setup_slow_ns"] == pytest.approx(41.25)
    assert result["hold_fast_no_derate_ns"] == pytest.approx(0.78)
    assert result["violations"] == 0
    assert result["cells"] == 1427
    assert result["core_area_um2"] == pytest.approx(23682.7)


@pytest.mark.parametrize("slacks, worst", [
    ({"setup_slow": -0.30, "hold_slow": 0.20}, ("setup_slow_ns", -0.30)),
    ({"setup_slow": 0.20, "hold_slow": -0.30}, ("hold_slow_ns", -0.30)),
    ({"setup_slow": 0.15, "setup_fast": 0.40}, ("setup_slow_ns", 0.15)),
    ({"setup_slow": 0.40, "setup_fast": 0.15}, ("setup_fast_ns", 0.15)),
    ({"hold_slow": 0.05, "hold_fast": 0.12}, ("hold_slow_ns", 0.05)),
    ({"hold_slow": 0.12, "hold_fast": 0.05}, ("hold_fast_ns", 0.05)),
])
def test_worst_slack_in_either_order(tmp_path, slacks, worst):
    base = {"setup_slow": 9.0, "hold_slow": 8.0, "setup_fast": 7.0, "hold_fast": 6.0}
    corners = flow.read_corners(write(tmp_path, corners_text(**{**base, **slacks})))
    value, name = flow.worst_slack(corners)
    assert name == worst[0]
    assert value == pytest.approx(worst[1])


def test_negative_slack_reaches_the_figure(tmp_path):
    folder = flow_folder(tmp_path, corners=corners_text(setup_slow=-1.5), setup_ws=-1.5)
    assert flow.figures(folder)["slack_ns"] == pytest.approx(-1.5)


def test_flow_report_disagreeing_with_corners_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="worst setup"):
        flow.figures(flow_folder(tmp_path, setup_ws=40.0))


def test_slack_untouched_by_the_derate_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="derate"):
        flow.figures(flow_folder(tmp_path, corners=corners_text(derate=0.0)))


# VIOLATIONS

def test_drc_report_counts_each_violation(tmp_path):
    assert flow.count_drc(write(tmp_path, DRC_TWO)) == 2
    assert flow.count_drc(write(tmp_path, "")) == 0


def test_violations_add_drc_and_unrouted_nets(tmp_path):
    folder = flow_folder(tmp_path, corners=corners_text(unrouted="3"), drc=DRC_TWO, drc_metric=2)
    result = flow.figures(folder)
    assert (result["drc_violations"], result["unrouted_nets"], result["violations"]) == (2, 3, 5)


def test_drc_report_disagreeing_with_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="violations"):
        flow.figures(flow_folder(tmp_path, drc=DRC_TWO, drc_metric=0))


# MISSING OR GARBLED

@pytest.mark.parametrize("name", ["reports/6_corners.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.json",
                                  "logs/6_report.json"])
def test_missing_report_fails(tmp_path, name):
    folder = flow_folder(tmp_path)
    kind, file_name = name.split("/")
    (folder / kind / flow.STAGE / file_name).unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(folder)


@pytest.mark.parametrize("text", [
    corners_text().replace("hold_fast_ns = 0.2800\n", ""),
    corners_text().replace("0.2800", "nan", 1),
    corners_text().replace("setup_slow_ns", "setup_typical_ns"),
    corners_text() + "setup_slow_ns = 1.0\n",
    corners_text(unrouted="2.5"),
    "Error: report_worst_slack failed\n",
])
def test_garbled_corner_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.read_corners(write(tmp_path, text))


@pytest.mark.parametrize("text", [
    DRC_TWO.replace("violation type: Short", "violation: Short"),
    "\tsrcs: net:_0614_\n",
    "Number of violations = 0\n",
])
def test_garbled_drc_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.count_drc(write(tmp_path, text))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(write(tmp_path, "{\"finish__timing__setup__ws\": "), ["finish__timing__setup__ws"])
    with pytest.raises(flow.FlowError, match="no finish__timing__hold__ws"):
        flow.read_metrics(write(tmp_path, "{\"finish__timing__hold__ws\": \"n/a\"}"), ["finish__timing__hold__ws"])
