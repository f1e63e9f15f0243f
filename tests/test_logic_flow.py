import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.logic_flow import flow_figures, timing_paths
from measure.waveform import MeasureError

CASE = Path(__file__).parent / "cases" / "logic_flow"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def reports(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWER
def test_known_figures():
    figures = flow_figures(CASE)
    assert figures["violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(0.205)
    assert figures["hold_slack_ns"] == pytest.approx(0.116)
    assert figures["cmp_margin_ns"] == pytest.approx(0.211)
    assert figures["cmp_hold_ns"] == pytest.approx(2.244)
    assert figures["driver_margin_ns"] == pytest.approx(10.817)
    assert figures["power_uw"] == pytest.approx(98.32064)


def test_cmp_arrival_counts_from_the_port():
    # arrival 0.213 ns against an input delay of -0.103 ns
    assert flow_figures(CASE)["cmp_arrival_ns"] == pytest.approx(0.316)


def test_violated_slack_is_negative(reports):
    edit(reports / "sta/slow/setup.rpt", "0.205   slack (MET)", "-0.205   slack (VIOLATED)")
    assert flow_figures(reports)["setup_slack_ns"] == pytest.approx(-0.205)


# WORST OF TWO
def test_worst_path_in_either_order():
    slow = [path["slack"] for path in timing_paths(CASE / "sta/slow/setup.rpt")]
    fast = [path["slack"] for path in timing_paths(CASE / "sta/fast/setup.rpt")]
    assert slow == pytest.approx([0.205, 3.768])
    assert fast == pytest.approx([8.697, 0.412])


def test_worst_corner_in_either_order(reports):
    swapped = reports.parent / "swapped"
    shutil.copytree(reports, swapped)
    shutil.rmtree(swapped / "sta/slow")
    shutil.rmtree(swapped / "sta/fast")
    shutil.copytree(reports / "sta/slow", swapped / "sta/fast")
    shutil.copytree(reports / "sta/fast", swapped / "sta/slow")
    before = flow_figures(reports)
    after = flow_figures(swapped)
    for name in ("setup_slack_ns", "hold_slack_ns", "cmp_hold_ns", "driver_margin_ns"):
        assert after[name] == pytest.approx(before[name])
    # cmp_margin_ns is the slow corner's own
    assert after["cmp_margin_ns"] == pytest.approx(0.090)


def test_last_route_counts_are_taken(reports):
    edit(reports / "logs/ihp-sg13g2/sar_logic/base/5_2_route.log", "Found 2 net violations", "Found 0 net violations")
    assert flow_figures(reports)["violations"] == 1


# GARBLED AND MISSING
@pytest.mark.parametrize("report, old, new", [
    ("sta/fast/hold.rpt", "0.116   slack (MET)", "0.1.16   slack (MET)"),
    ("sta/slow/setup.rpt", "6.406   data arrival time", "data arrival time"),
    ("sta/typ/power.rpt", "9.832064e-05 100.0%", "n/a 100.0%"),
    ("reports/ihp-sg13g2/sar_logic/base/5_route_drc.rpt", "violation type: Metal Spacing", "Metal Spacing"),
    ("logs/ihp-sg13g2/sar_logic/base/5_2_route.log", "Number of violations = 1.", "Number of violations: 1"),
    ("sta/slow/cmp_setup.rpt", "Startpoint: cmp (input", "Startpoint: msb_in[0] (input"),
])
def test_garbled_report_fails(reports, report, old, new):
    edit(reports / report, old, new)
    with pytest.raises(MeasureError):
        flow_figures(reports)


def test_report_without_paths_fails(reports):
    (reports / "sta/slow/cmp_setup.rpt").write_text("No paths found.\n")
    with pytest.raises(MeasureError):
        flow_figures(reports)


@pytest.mark.parametrize("report", [
    "sta/fast/hold.rpt",
    "sta/slow/drivers.rpt",
    "sta/typ/power.rpt",
    "logs/ihp-sg13g2/sar_logic/base/5_2_route.log",
    "reports/ihp-sg13g2/sar_logic/base/5_route_drc.rpt",
])
def test_missing_report_fails(reports, report):
    (reports / report).unlink()
    with pytest.raises(MeasureError):
        flow_figures(reports)


def test_missing_report_exits_non_zero(reports):
    (reports / "sta/slow/setup.rpt").unlink()
    run = subprocess.run([sys.executable, "-m", "measure.logic_flow", str(reports)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
