import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

RUN = Path(__file__).resolve().parent.parent / "flow" / "run.py"
SPEC = importlib.util.spec_from_file_location("flow_run", RUN)
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

STA_LOG = """\
[INFO RCX-0045] Extract 1976 nets, 8276 rsegs, 8276 caps, 9530 ccs
           -0.125   slack (VIOLATED)
worst slack max -0.1250
worst slack min 0.0482
Design area 20152 um^2 50% utilization.
logic cells 1772
"""


def test_sta_figures():
    figures = flow_run.parse_sta(STA_LOG)
    assert figures == {"setup": -0.125, "hold": 0.0482, "area": 20152.0, "cells": 1772}


def test_setup_and_hold_not_swapped():
    swapped = STA_LOG.replace("max -0.1250", "max 2.5000").replace("min 0.0482", "min -0.3000")
    figures = flow_run.parse_sta(swapped)
    assert figures["setup"] == 2.5
    assert figures["hold"] == -0.3


@pytest.mark.parametrize("broken", [
    STA_LOG.replace("worst slack max -0.1250\n", ""),
    STA_LOG.replace("worst slack min 0.0482", "worst slack min INF"),
    STA_LOG.replace("worst slack min 0.0482", "worst slack min nan"),
    STA_LOG.replace("-0.1250", "-0.12.50"),
    STA_LOG + "worst slack max 1.0000\n",
    STA_LOG.replace("logic cells 1772\n", ""),
    "",
])
def test_sta_log_broken(broken):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_sta(broken)


def test_route_violations():
    assert flow_run.parse_route_metrics('{"detailedroute__route__drc_errors": 7, "other": 1}') == 7
    assert flow_run.parse_route_metrics('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("broken", [
    '{"detailedroute__route__drc_errors__iter:4": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": null}',
    '[0]',
    '{"detailedroute__route__drc_errors": 3',
    '',
])
def test_route_metrics_broken(broken):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_route_metrics(broken)


def test_no_sources_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(RUN), "VERILOG_FILES="], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
        capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "slack" not in result.stdout
    assert not (tmp_path / "flow.log").exists()
