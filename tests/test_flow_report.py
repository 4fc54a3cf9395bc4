import shutil
from pathlib import Path

import pytest

from rodeo_wake import flow_report
from rodeo_wake.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases"


# KLayout report databases of the kit's DRC deck, built here around their items
DRC_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: sequencer</description>
 <generator>drc: script='sg13g2_minimal.lydrc'</generator>
 <top-cell>sequencer</top-cell>
 <categories>
  <category><name>M1.b</name></category>
  <category><name>M2.e</name></category>
 </categories>
"""
DRC_ITEM = """  <item>
   <category>'{rule}'</category>
   <cell>sequencer</cell>
   <values><value>{shape}</value></values>
  </item>
"""
THREE_ITEMS = [("M1.b", "edge-pair: (20.1,30.2;20.1,30.5)|(20.25,30.5;20.25,30.2)"),
               ("M1.b", "edge-pair: (40.1,30.2;40.1,30.5)|(40.25,30.5;40.25,30.2)"),
               ("M2.e", "polygon: (50,40;50,40.3;50.3,40.3;50.3,40)")]


def drc_report(items=(), section=True, closed=True):
    text = DRC_HEAD
    if section:
        text += " <items>\n" + "".join(DRC_ITEM.format(rule=r, shape=v) for r, v in items)
        if not closed:
            return text
        text += " </items>\n"
    return text + "</report-database>\n"


def case(name):
    return (CASES / name).read_text()


def reports(tmp_path, slack="flow_slack_slow_worst.rpt", route="flow_route_two.rpt",
            drc=True):
    for source, target in ((slack, flow_report.SLACK_REPORT), (route, flow_report.ROUTER_REPORT)):
        if source is not None:
            shutil.copy(CASES / source, tmp_path / target)
    if drc:
        (tmp_path / flow_report.DRC_REPORT).write_text(drc_report(THREE_ITEMS))
    return tmp_path


def test_slow_corner_worst_with_a_negative_hold():
    slacks = flow_report.corner_slacks(case("flow_slack_slow_worst.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(12.50)
    assert slacks[("fast", "max")] == pytest.approx(40.25)
    assert slacks[("slow", "min")] == pytest.approx(-0.42)
    assert slacks[("fast", "min")] == pytest.approx(0.12)
    assert flow_report.worst_slacks(slacks) == pytest.approx((12.50, -0.42))


def test_fast_corner_worst_with_a_negative_setup():
    slacks = flow_report.corner_slacks(case("flow_slack_fast_worst.rpt"))
    assert flow_report.worst_slacks(slacks) == pytest.approx((-3.75, 0.12))


def test_missing_corner_section_fails():
    with pytest.raises(FlowReportError, match="no min slack at the fast corner"):
        flow_report.corner_slacks(case("flow_slack_no_fast_hold.rpt"))


def test_section_without_paths_fails():
    with pytest.raises(FlowReportError, match="unparsed line 'No paths found.'"):
        flow_report.corner_slacks(case("flow_slack_no_paths.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match=r":9: unparsed line"):
        flow_report.corner_slacks(case("flow_slack_garbled.rpt"))


def test_router_violations_counted():
    assert flow_report.router_violations(case("flow_route_two.rpt")) == 2
    assert flow_report.router_violations("") == 0


def test_garbled_router_report_fails():
    with pytest.raises(FlowReportError, match=":3: unparsed line"):
        flow_report.router_violations(case("flow_route_garbled.rpt"))


def test_drc_items_counted():
    assert flow_report.drc_items(drc_report(THREE_ITEMS)) == 3
    assert flow_report.drc_items(drc_report()) == 0


def test_drc_without_items_fails():
    with pytest.raises(FlowReportError, match="no items section"):
        flow_report.drc_items(drc_report(section=False))


def test_truncated_drc_fails():
    with pytest.raises(FlowReportError, match="not a report database"):
        flow_report.drc_items(drc_report(THREE_ITEMS[:1], closed=False))


def test_figures_known_answer(tmp_path, capsys):
    assert flow_report.main([str(reports(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slack_ns = 12.500",
        "hold_slack_ns = -0.420",
    ]


@pytest.mark.parametrize("missing", ["slack", "route", "drc"])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    assert flow_report.main([str(reports(tmp_path, **{missing: None}))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "No such file" in output.err


# cell report and the highest clock

CELLS = "cell_count 1234\ncell_area_um2 20481.500\nclock_period_ns 195.3\n"


def test_cell_figures_known_answer():
    values = flow_report.cell_figures(CELLS)
    assert values == {"cell_count": 1234, "cell_area_um2": 20481.5, "clock_period_ns": 195.3}


@pytest.mark.parametrize("text, message", [
    ("cell_count 1234\ncell_area_um2 20481.500\n", "no clock_period_ns line"),
    (CELLS + "cell_count 1200\n", "second cell_count line"),
    (CELLS.replace("20481.500", "lots"), "unparsed line"),
    (CELLS + "fillers 88\n", "unparsed line"),
    (CELLS.replace("1234", "12.5"), "out of range"),
    (CELLS.replace("195.3", "0"), "out of range"),
])
def test_garbled_cell_report_fails(text, message):
    with pytest.raises(FlowReportError, match=message):
        flow_report.cell_figures(text)


def test_highest_clock_from_the_register_slack():
    assert flow_report.highest_clock_mhz(195.3, 150.3) == pytest.approx(1e3 / 45.0)
    assert flow_report.highest_clock_mhz(100.0, -25.0) == pytest.approx(8.0)
    with pytest.raises(FlowReportError):
        flow_report.highest_clock_mhz(100.0, 100.0)


@pytest.mark.parametrize("register, slack, clock", [
    ("flow_slack_slow_worst.rpt", 12.50, 1e3 / (195.3 - 12.50)),
    ("flow_slack_fast_worst.rpt", -3.75, 1e3 / (195.3 + 3.75)),
])
def test_cells_figures_known_answer(tmp_path, capsys, register, slack, clock):
    reports(tmp_path)
    shutil.copy(CASES / register, tmp_path / flow_report.REGISTER_SLACK_REPORT)
    (tmp_path / flow_report.CELL_REPORT).write_text(CELLS)
    assert flow_report.main([str(tmp_path), "--cells"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slack_ns = 12.500",
        "hold_slack_ns = -0.420",
        "cell_count = 1234",
        "cell_area_um2 = 20481.5",
        f"register_setup_slack_ns = {slack:.3f}",
        f"highest_clock_mhz = {clock:.1f}",
    ]


@pytest.mark.parametrize("missing", [flow_report.CELL_REPORT, flow_report.REGISTER_SLACK_REPORT])
def test_cells_without_their_reports_print_no_figure(tmp_path, capsys, missing):
    reports(tmp_path)
    shutil.copy(CASES / "flow_slack_slow_worst.rpt", tmp_path / flow_report.REGISTER_SLACK_REPORT)
    (tmp_path / flow_report.CELL_REPORT).write_text(CELLS)
    (tmp_path / missing).unlink()
    assert flow_report.main([str(tmp_path), "--cells"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "No such file" in output.err


def test_unknown_option_is_refused(tmp_path):
    assert flow_report.main([str(reports(tmp_path)), "--cell"]) == 2
