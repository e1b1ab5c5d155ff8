import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 0 violations.
[INFO DRT-0199]   Number of violations = 508.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 179.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_takes_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(last=7)) == 7


def test_route_count_after_a_clean_iteration():
    # An antenna repair reruns the router, so a clean iteration can be followed by a worse one.
    text = ROUTE_LOG.format(last=0) + "[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations(text) == 2


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.format(last="many"),
    ROUTE_LOG.format(last="-1"),
    ROUTE_LOG.format(last="3.5"),
])
def test_route_refuses_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_slack_setup_and_hold_kept_apart():
    assert flow.corner_slack("worst slack max 75.9012\nworst slack min 0.3125\n") == {"setup": 75.9012, "hold": 0.3125}
    assert flow.corner_slack("worst slack min 0.3125\nworst slack max 75.9012\n") == {"setup": 75.9012, "hold": 0.3125}


def test_slack_keeps_its_sign():
    assert flow.corner_slack("worst slack max -1.2500\nworst slack min -0.0400\n") == {"setup": -1.25, "hold": -0.04}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 75.9012\n",
    "worst slack min 0.3125\n",
    "worst slack max INF\nworst slack min 0.3125\n",
    "worst slack max 75.9012\nworst slack min 0.31.25\n",
    "worst slack max 75.9012\nworst slack max 70.0000\nworst slack min 0.3125\n",
    "worst slack 75.9012\nworst slack min 0.3125\n",
])
def test_slack_refuses_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


def test_worst_of_two_corners_in_both_orders():
    slow = {"setup": 40.5, "hold": 0.9}
    fast = {"setup": 70.25, "hold": 0.15}
    expected = {"setup": 40.5, "hold": 0.15}
    assert flow.worst_slack({"slow": slow, "fast": fast}) == expected
    assert flow.worst_slack({"fast": fast, "slow": slow}) == expected
    assert flow.worst_slack({"slow": fast, "fast": slow}) == expected


def test_worst_of_a_negative_corner():
    assert flow.worst_slack({"slow": {"setup": -0.2, "hold": 0.1}, "fast": {"setup": 3.0, "hold": -0.05}}) == \
        {"setup": -0.2, "hold": -0.05}


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_2_route.log")


def run_with_flow(tmp_path, makefile):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(makefile)
    environment = dict(os.environ, FLOW_HOME=str(home))
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, timeout=60, env=environment)


def test_failing_step_gives_no_figure(tmp_path):
    done = run_with_flow(tmp_path, "finish:\n\texit 3\n")
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "exit code" in done.stderr


def test_flow_without_reports_gives_no_figure(tmp_path):
    done = run_with_flow(tmp_path, "finish:\n\t@true\n")
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "report missing" in done.stderr


def test_missing_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nothing"))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode != 0
    assert "=" not in done.stdout
