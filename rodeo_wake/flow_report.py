import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTER_REPORT = "5_route_drc.rpt"
DRC_REPORT = "6_drc.lyrdb"
SLACK_REPORT = "6_corner_slack.rpt"
REGISTER_SLACK_REPORT = "6_register_slack.rpt"
CELL_REPORT = "6_cells.rpt"
CELL_FIELDS = ("cell_count", "cell_area_um2", "clock_period_ns")

_NUMBER = r"-?\d+(?:\.\d+)?"
_SLACK_HEADER = re.compile(r"finish report_checks -path_delay (max|min) -scenes (\S+)")
_SLACK_ROW = re.compile(rf"(\S.*?)\s+({_NUMBER})")
_RULE = re.compile(r"=+|-+")
_ROUTER_DETAIL = re.compile(
    rf"\tsrcs:( \S+)*|\tbbox = \(\s*{_NUMBER},\s*{_NUMBER}\s*\) - \(\s*{_NUMBER},\s*{_NUMBER}\s*\)"
    r" on Layer \S+")


class FlowReportError(ValueError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None


def router_violations(text, name=ROUTER_REPORT):
    """Violations listed in the detailed router's report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("violation type: ") and line[16:].strip():
            count += 1
        elif count and _ROUTER_DETAIL.fullmatch(line):
            continue
        else:
            raise FlowReportError(f"{name}:{number}: unparsed line {line!r}")
    return count


def drc_items(text, name=DRC_REPORT):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{name}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{name}: no items section")
    unknown = [child.tag for child in items if child.tag != "item"]
    if unknown:
        raise FlowReportError(f"{name}: unexpected {unknown[0]!r} in the items section")
    return len(items)


def corner_slacks(text, corners=CORNERS, name=SLACK_REPORT):
    """Worst slack of each (corner, max or min) section, over its path groups."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        header = _SLACK_HEADER.fullmatch(line)
        row = _SLACK_ROW.fullmatch(line)
        if header:
            section = (header.group(2), header.group(1))
            if section in slacks:
                raise FlowReportError(f"{name}:{number}: second section for {section}")
            slacks[section] = None
        elif not line.strip() or _RULE.fullmatch(line) or re.fullmatch(r"Group\s+Slack", line):
            continue
        elif row and section:
            slack = float(row.group(2))
            if slacks[section] is None or slack < slacks[section]:
                slacks[section] = slack
        else:
            raise FlowReportError(f"{name}:{number}: unparsed line {line!r}")

    for corner in corners:
        for delay in ("max", "min"):
            if slacks.get((corner, delay)) is None:
                raise FlowReportError(f"{name}: no {delay} slack at the {corner} corner")
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    setup = min(slacks[(corner, "max")] for corner in corners)
    hold = min(slacks[(corner, "min")] for corner in corners)
    return setup, hold


def cell_figures(text, name=CELL_REPORT):
    """Cell count, cell area and clock period, each on a line of its own."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if (len(fields) != 2 or fields[0] not in CELL_FIELDS
                or not re.fullmatch(_NUMBER, fields[1])):
            raise FlowReportError(f"{name}:{number}: unparsed line {line!r}")
        if fields[0] in values:
            raise FlowReportError(f"{name}:{number}: second {fields[0]} line")
        values[fields[0]] = float(fields[1])
    for field in CELL_FIELDS:
        if field not in values:
            raise FlowReportError(f"{name}: no {field} line")
    if values["clock_period_ns"] <= 0 or values["cell_count"] != int(values["cell_count"]):
        raise FlowReportError(f"{name}: clock period or cell count out of range")
    return values


def highest_clock_mhz(period_ns, register_setup_slack_ns):
    """The clock at which the worst register-to-register path would have no slack left."""
    delay = period_ns - register_setup_slack_ns
    if delay <= 0:
        raise FlowReportError(f"register paths take {delay:.3f} ns, no delay to scale")
    return 1e3 / delay


def figures(reports, cells=False):
    reports = Path(reports)
    violations = (router_violations(_read(reports / ROUTER_REPORT))
                  + drc_items(_read(reports / DRC_REPORT)))
    setup, hold = worst_slacks(corner_slacks(_read(reports / SLACK_REPORT)))
    values = {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}
    if cells:
        cell_values = cell_figures(_read(reports / CELL_REPORT))
        register_setup, _ = worst_slacks(corner_slacks(_read(reports / REGISTER_SLACK_REPORT),
                                                       name=REGISTER_SLACK_REPORT))
        values.update(cell_count=int(cell_values["cell_count"]),
                      cell_area_um2=cell_values["cell_area_um2"],
                      register_setup_slack_ns=register_setup,
                      highest_clock_mhz=highest_clock_mhz(cell_values["clock_period_ns"],
                                                          register_setup))
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cells = "--cells" in argv
    argv = [arg for arg in argv if arg != "--cells"]
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: flow_report.py REPORTS_DIR [--cells]", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0], cells)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    if cells:
        print(f"cell_count = {values['cell_count']}")
        print(f"cell_area_um2 = {values['cell_area_um2']:.1f}")
        print(f"register_setup_slack_ns = {values['register_setup_slack_ns']:.3f}")
        print(f"highest_clock_mhz = {values['highest_clock_mhz']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
