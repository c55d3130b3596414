import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import report  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def corner_text(setup_slow, setup_fast, hold_slow, hold_fast):
    return "\n".join([
        f"setup slow {setup_slow}", f"hold slow {hold_slow}",
        f"setup fast {setup_fast}", f"hold fast {hold_fast}",
        "cells 10", "area_um2 100.0", "power_mw slow 1.0", "power_mw fast 2.0",
    ])


def test_known_report():
    found = report.corner_figures((CASES / "corners.rpt").read_text())
    assert found["setup_slack_ns"] == pytest.approx(0.1442)
    assert found["hold_slack_ns"] == pytest.approx(0.1044)
    assert found["cells"] == 1339
    assert found["area_um2"] == pytest.approx(23732.4)
    assert found["power_fast_mw"] == pytest.approx(2.7648)


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_of_both_orders(first, second):
    found = report.corner_figures(corner_text(first, second, second, first))
    assert found["setup_slack_ns"] == -0.3
    assert found["hold_slack_ns"] == -0.3


def test_route_violations_counted():
    assert report.route_violations((CASES / "route_drc.rpt").read_text()) == 2
    assert report.route_violations("") == 0


def test_missing_corner_fails():
    text = corner_text(0.1, 0.2, 0.1, 0.2).replace("hold fast 0.2\n", "")
    with pytest.raises(report.ReportError):
        report.corner_figures(text)


def test_garbled_report_fails():
    with pytest.raises(report.ReportError):
        report.corner_figures(corner_text(0.1, 0.2, 0.1, 0.2) + "\nsetup slow nan ns")
    with pytest.raises(report.ReportError):
        report.route_violations("[ERROR DRT-0001] no routing\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read(tmp_path / "6_corners.rpt")
    with pytest.raises(report.ReportError):
        report.figures(tmp_path)
