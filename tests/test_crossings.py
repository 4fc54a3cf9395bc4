import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

LOG = (
    "settle ss_cold_high: settle_case_ns=61.5, settle_ns=72.25\n"
    "settle ff_hot_low: settle_ns=85\n"
    "settle ss_bcs: ngspice: Timestep too small; time = 1e-06\n"
    "Not a sign-off. Schematic of integrator1\n"
)


def test_reads_figures_and_failures():
    results = crossings.read_log(LOG, "settle")
    assert results["ss_cold_high"]["figures"] == {"settle_case_ns": 61.5, "settle_ns": 72.25}
    assert results["ss_bcs"]["figures"] == {}
    assert "Timestep too small" in results["ss_bcs"]["messages"][0]
    assert "ff_wcs" not in results


def test_verdict_max_and_min_limits_both_ways():
    assert crossings.verdict("settle", {"settle_ns": 79.9}).startswith("met")
    assert crossings.verdict("settle", {"settle_ns": 80.1}).startswith("missed")
    assert crossings.verdict("stability", {"phase_margin_deg": 44.0}).startswith("missed")
    assert crossings.verdict("stability", {"phase_margin_deg": 46.0}).startswith("met")
    assert crossings.verdict("settle", {"other": 1.0}) == "no settle_ns"


def test_report_lists_every_corner_with_failures():
    text = crossings.report({"settle": LOG})
    assert text.count("   * - settle") == 4
    assert "missed, settle_ns 85 against 80" in text
    assert "failed to run" in text
    assert "not run" in text


def test_garbled_figure_is_a_message_not_a_value():
    results = crossings.read_log("settle ff_wcs: settle_ns=fast\n", "settle")
    assert results["ff_wcs"]["figures"] == {}
    assert crossings.report({"settle": "settle ff_wcs: settle_ns=fast\n"}).count("failed to run") == 1


def test_no_logs_fail(tmp_path):
    with pytest.raises(crossings.ReportError):
        crossings.main(tmp_path, tmp_path / "out.rst")
