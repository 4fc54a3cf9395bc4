import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NUMBER = re.compile(r"^-?\d+(\.\d+)?")
# a row's figures at tt / ss / ff as the review table writes them
TRIPLE = re.compile(r"\b([a-z][a-z0-9_]+) (-?[\d.]+) / (-?[\d.]+) / (-?[\d.]+)\b")


def results_table(text):
    """Row name and its tt, ss and ff figures (None where blank) from the README's results table."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("| ") or line.startswith("| Specification row") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6:
            raise ValueError(f"results row with {len(cells)} cells: {line}")
        name = cells[0].split(" (")[0]
        if "," in name:
            continue
        figures = []
        for cell in cells[2:5]:
            match = NUMBER.match(cell)
            if cell and not match:
                raise ValueError(f"unreadable figure {cell!r} in row {name}")
            figures.append(float(match.group(0)) if cell else None)
        rows[name] = figures
    return rows


def shared_figures(review, rows):
    """Each place where the review gives a results row at tt / ss / ff, with both sets of figures."""
    found = []
    for match in TRIPLE.finditer(review):
        name = match.group(1)
        if name in rows:
            found.append((name, [float(value) for value in match.groups()[1:]], rows[name]))
    return found


def results_section(readme):
    start = readme.index("| Specification row")
    return readme[start:readme.index("\n\n", start)]


def test_review_agrees_with_readme():
    rows = results_table(results_section((ROOT / "README.md").read_text()))
    found = shared_figures((ROOT / "doc" / "design_review.rst").read_text(), rows)
    assert found, "the review gives no figure of the results table"
    for name, review, readme in found:
        assert review == readme, name


README_CASE = """| Specification row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| int1_settling (settle bench, extracted) | 80 ns | 59.2 ns | 77.9 ns | 69.0 ns | met |
| sleep_current (sleep bench) | 10 uA | | | 3.22 uA | met |
| flow_violations, flow_setup_slack (flow bench) | 0 | 0, 58.12 ns | | | met |
"""


def test_known_answer():
    rows = results_table(README_CASE)
    assert rows == {"int1_settling": [59.2, 77.9, 69.0], "sleep_current": [None, None, 3.22]}
    found = shared_figures("settles as int1_settling 59.2 / 77.9 / 69.0 ns", rows)
    assert found == [("int1_settling", [59.2, 77.9, 69.0], [59.2, 77.9, 69.0])]


def test_swapped_corners_differ():
    rows = results_table(README_CASE)
    name, review, readme = shared_figures("int1_settling 77.9 / 59.2 / 69.0 ns", rows)[0]
    assert review != readme


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        results_table(README_CASE.replace("77.9 ns", "about 78 ns"))
    with pytest.raises(ValueError):
        results_table(README_CASE.replace("| met |\n| sleep", "|\n| sleep", 1))
