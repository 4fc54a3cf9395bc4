import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

LOG = "settle_case_ns = 61.5\nsettle_case_ns = 72.25\nsettle_ns = 72.25\ntstart = 2.2e-06 from= 0\n"


def test_reads_every_value_as_a_range():
    figures = crossings.read_figures(LOG)
    assert figures["settle_case_ns"] == (61.5, 72.25)
    assert figures["settle_ns"] == (72.25, 72.25)
    assert "tstart" not in figures


def test_verdict_max_and_min_limits_both_ways():
    assert crossings.verdict("settle", {"settle_ns": (79.9, 79.9)}).startswith("met")
    assert crossings.verdict("settle", {"settle_ns": (40.0, 80.1)}).startswith("missed")
    assert crossings.verdict("stability", {"phase_margin_deg": (44.0, 60.0)}).startswith("missed")
    assert crossings.verdict("stability", {"phase_margin_deg": (46.0, 46.0)}).startswith("met")
    assert crossings.verdict("settle", {"other": (1.0, 1.0)}) == "no settle_ns"


def test_failed_and_missing_runs_are_reported():
    assert crossings.result("settle", "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")[1] == "failed to run"
    assert crossings.result("settle", None) == ("no run log", "not run")
    assert crossings.result("settle", "settle_ns = fast\n") == ("no figure", "no settle_ns")


def test_report_lists_every_bench_and_corner():
    text = crossings.report({("settle", "ff_wcs"): "settle_ns = 85\n"})
    assert text.count("   * - settle") == 4
    assert "missed, settle_ns 85 against 80" in text
    assert text.count("not run") == 4 * len(crossings.FIGURES) - 1


def test_no_logs_fail(tmp_path):
    with pytest.raises(crossings.ReportError):
        crossings.main(tmp_path, tmp_path / "out.rst")
