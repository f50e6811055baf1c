import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import flow
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def place(folder, slow="flow_timing_slow.log", fast="flow_timing_fast.log",
          route="flow_route.json", antenna="flow_antenna.log"):
    route_folder = folder / "logs" / flow.RESULTS
    route_folder.mkdir(parents=True, exist_ok=True)
    for case, target in ((slow, folder / "timing_slow.log"), (fast, folder / "timing_fast.log"),
                         (route, route_folder / "5_2_route.json"), (antenna, folder / "antenna.log")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return folder


def test_figures_from_each_corner(tmp_path):
    figures = flow.measure(place(tmp_path))
    assert figures["setup_slack_slow_ns"] == pytest.approx(395.935455628)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.245713012)
    assert figures["setup_slack_fast_ns"] == pytest.approx(398.721749569)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0412)


def test_corners_not_swapped(tmp_path):
    figures = flow.measure(place(tmp_path, slow="flow_timing_fast.log", fast="flow_timing_slow.log"))
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.0412)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.245713012)


def test_violations_add_routing_and_antenna(tmp_path):
    assert flow.measure(place(tmp_path))["violations"] == 7


def test_clean_layout_counts_zero(tmp_path):
    place(tmp_path)
    (tmp_path / "antenna.log").write_text("antenna_nets 0\n")
    (tmp_path / "logs" / flow.RESULTS / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}\n')
    assert flow.measure(tmp_path)["violations"] == 0


@pytest.mark.parametrize("missing", ["slow", "fast", "route", "antenna"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(MeasureError, match="missing"):
        flow.measure(place(tmp_path, **{missing: None}))


def test_missing_hold_line_fails(tmp_path):
    place(tmp_path)
    log = tmp_path / "timing_fast.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("hold_slack")))
    with pytest.raises(MeasureError, match="no hold_slack"):
        flow.measure(tmp_path)


def test_line_printed_twice_fails(tmp_path):
    place(tmp_path)
    with open(tmp_path / "timing_slow.log", "a") as log:
        log.write("setup_slack 12.5\n")
    with pytest.raises(MeasureError, match="twice"):
        flow.measure(tmp_path)


def test_garbled_timing_fails(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        flow.measure(place(tmp_path, fast="flow_timing_garbled.log"))


def test_untimed_design_fails(tmp_path):
    with pytest.raises(MeasureError, match="no path was timed"):
        flow.measure(place(tmp_path, slow="flow_timing_unconstrained.log"))


def test_garbled_route_metrics_fail(tmp_path):
    with pytest.raises(MeasureError, match="unreadable metrics"):
        flow.measure(place(tmp_path, route="flow_route_garbled.json"))


def test_route_without_drc_count_fails(tmp_path):
    with pytest.raises(MeasureError, match="drc_errors"):
        flow.measure(place(tmp_path, route="flow_route_unrouted.json"))


def test_fractional_antenna_count_fails(tmp_path):
    place(tmp_path)
    (tmp_path / "antenna.log").write_text("antenna_nets 1.5\n")
    with pytest.raises(MeasureError, match="not a count"):
        flow.measure(tmp_path)


def test_command_prints_nothing_and_fails_without_reports(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.flow", str(tmp_path)], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "missing" in result.stderr
