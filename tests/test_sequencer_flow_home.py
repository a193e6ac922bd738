"""Sequencer flow script and FLOW_HOME"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "sequencer" / "run_flow.sh"
DEFAULT = Path("/opt/orfs/flow")


def run_flow(mode, tmp_path, flow_home=None):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home is not None:
        env["FLOW_HOME"] = str(flow_home)
    arguments = [str(SCRIPT), mode, str(tmp_path / "flow")] + ([str(tmp_path / "out")] if mode == "time" else [])
    return subprocess.run(arguments, capture_output=True, text=True, env=env)


def test_unset_flow_home_takes_signoffs_default(tmp_path):
    result = run_flow("time", tmp_path)
    assert result.returncode != 0
    assert f"FLOW_HOME is not set, using signoff's default {DEFAULT}" in result.stdout
    assert "unbound variable" not in result.stderr
    # the empty work folder is what stops it once the default flow is found
    if (DEFAULT / "Makefile").is_file():
        assert "no routed sequencer" in result.stderr
    else:
        assert f"FLOW_HOME={DEFAULT} holds no Makefile" in result.stderr


def test_flow_home_without_a_flow_stops_before_routing(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_flow("route", tmp_path, empty)
    assert result.returncode != 0
    assert f"FLOW_HOME={empty} holds no Makefile" in result.stderr
    assert "stock flow" not in result.stdout
    assert not (tmp_path / "flow").exists()
