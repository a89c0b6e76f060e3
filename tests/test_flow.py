"""Report reading of the flow script, on small texts written here."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

SLOW = "corner slow\nsetup_slack_ns 0.5532\nhold_slack_ns 0.2140\npower_w 1.028330e-03\n"
FAST = "corner fast\nsetup_slack_ns 1.8099\nhold_slack_ns 0.1454\npower_w 1.491605e-03\n"


def test_known_slack_is_read_exactly():
    corners = run.read_corners(SLOW + FAST)
    assert run.figure(corners, "slow", "setup_slack_ns") == 0.5532
    assert run.figure(corners, "fast", "hold_slack_ns") == 0.1454
    assert run.figure(corners, "fast", "power_w") == 1.491605e-03


@pytest.mark.parametrize("text", [SLOW + FAST, FAST + SLOW])
def test_worst_corner_is_taken_in_either_order(text):
    corners = run.read_corners(text)
    assert run.worst(corners, "setup_slack_ns") == 0.5532
    assert run.worst(corners, "hold_slack_ns") == 0.1454


def test_negative_slack_is_kept():
    corners = run.read_corners(SLOW.replace("0.5532", "-0.0310") + FAST)
    assert run.worst(corners, "setup_slack_ns") == -0.0310


@pytest.mark.parametrize("text, name", [
    (SLOW, "setup_slack_ns"),
    (SLOW + FAST.replace("hold_slack_ns 0.1454\n", ""), "hold_slack_ns"),
    (SLOW + "corner typical\nsetup_slack_ns 1.0\nhold_slack_ns 0.1\n", "setup_slack_ns"),
])
def test_missing_corner_or_figure_fails(text, name):
    corners = run.read_corners(text)
    with pytest.raises(run.FlowError):
        run.worst(corners, name)


@pytest.mark.parametrize("text", [
    SLOW.replace("0.5532", "0.55.32") + FAST,
    SLOW.replace("0.5532", "1.0000e+30") + FAST,
    SLOW.replace("0.5532", "nan") + FAST,
    SLOW + FAST.replace("hold_slack_ns 0.1454", "hold_slack_ns = 0.1454"),
    "setup_slack_ns 0.5532\n" + FAST,
])
def test_garbled_report_fails(text):
    with pytest.raises(run.FlowError):
        run.read_corners(text)


def test_empty_report_fails():
    with pytest.raises(run.FlowError):
        run.worst(run.read_corners(""), "setup_slack_ns")


CLASSES = {
    "finish__design__instance__count__class:fill_cell": 1441,
    "finish__design__instance__area__class:fill_cell": 8167.83,
    "finish__design__instance__count__class:tap_cell": 216,
    "finish__design__instance__area__class:tap_cell": 270.259,
    "finish__design__instance__count__class:sequential_cell": 93,
    "finish__design__instance__area__class:sequential_cell": 2347.25,
    "finish__design__instance__count__class:inverter": 56,
    "finish__design__instance__area__class:inverter": 210.202,
}


def test_cells_leave_out_fill_and_tap():
    count, area = run.logic_cells(CLASSES)
    assert count == 93 + 56
    assert area == pytest.approx(2347.25 + 210.202, abs=1e-9)


def test_cells_fail_without_classes_or_areas():
    with pytest.raises(run.FlowError):
        run.logic_cells({})
    garbled = dict(CLASSES)
    del garbled["finish__design__instance__area__class:inverter"]
    with pytest.raises(run.FlowError):
        run.logic_cells(garbled)


@pytest.mark.parametrize("value", [None, "0", True, float("inf")])
def test_missing_or_garbled_metric_fails(value):
    metrics = {} if value is None else {"detailedroute__route__drc_errors": value}
    with pytest.raises(run.FlowError):
        run.metric(metrics, "detailedroute__route__drc_errors")


def test_route_violations_read():
    assert run.metric({"detailedroute__route__drc_errors": 3}, "detailedroute__route__drc_errors") == 3
