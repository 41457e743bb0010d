from pathlib import Path

import scripts
from scripts import assert_fails, figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(slow="flow_slow.log", fast="flow_fast.log", route="flow_route.json"):
    paths = [path if isinstance(path, Path) else CASES / path for path in (slow, fast, route)]
    return scripts.run("flow_figures.py", "--slow", paths[0], "--fast", paths[1], "--route", paths[2])


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_counts_add_up():
    result = figures(run())
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 2
    assert result["unrouted_nets"] == 1
    assert result["violations"] == 6
    assert result["area_um2"] == 13355.3
    assert result["cell_area_um2"] == 6188.44


def test_hold_is_the_worse_at_both_corners():
    result = figures(run())
    assert result["slack_slow_ns"] == 0.772
    assert result["slack_fast_ns"] == 0.252
    assert result["setup_fast_ns"] == 143.595


def test_setup_is_the_worse_when_it_is_lower(tmp_path):
    slow = edited(tmp_path, "flow_slow.log", "setup_ns = 136.176", "setup_ns = -1.5")
    result = figures(run(slow=slow))
    assert result["slack_slow_ns"] == -1.5
    assert result["slack_fast_ns"] == 0.252


def test_corners_are_not_swapped(tmp_path):
    fast = edited(tmp_path, "flow_fast.log", "hold_ns = 0.252", "hold_ns = 0.9")
    result = figures(run(fast=fast))
    assert result["slack_slow_ns"] == 0.772
    assert result["slack_fast_ns"] == 0.9


def test_missing_log_fails(tmp_path):
    assert_fails(run(slow=tmp_path / "absent.log"))


def test_truncated_log_fails():
    assert_fails(run(fast="flow_truncated.log"))


def test_garbled_slack_fails():
    assert_fails(run(slow="flow_garbled.log"))


def test_untimed_design_fails(tmp_path):
    slow = edited(tmp_path, "flow_slow.log", "setup_ns = 136.176", "setup_ns = 1e+30")
    assert_fails(run(slow=slow))


def test_fractional_count_fails(tmp_path):
    slow = edited(tmp_path, "flow_slow.log", "antenna_nets = 2", "antenna_nets = 1.5")
    assert_fails(run(slow=slow))


def test_corners_that_disagree_on_the_layout_fail(tmp_path):
    fast = edited(tmp_path, "flow_fast.log", "unrouted_nets = 1", "unrouted_nets = 0")
    assert_fails(run(fast=fast))


def test_route_metrics_without_the_count_fail():
    assert_fails(run(route="flow_route_no_count.json"))


def test_truncated_route_metrics_fail():
    assert_fails(run(route="flow_route_truncated.json"))
