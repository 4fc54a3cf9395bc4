#!/usr/bin/env python3
import re
import sys
from pathlib import Path

CORNERS = {
    "ss_cold_high": "slow MOS, -40 C, 1.32 V, typical passives",
    "ff_hot_low": "fast MOS, 85 C, 1.08 V, typical passives",
    "ss_bcs": "slow MOS, -40 C, 1.08 V, bcs passives",
    "ff_wcs": "fast MOS, 85 C, 1.32 V, wcs passives",
}

# the figures shown for each bench
FIGURES = {
    "settle": ("settle_ns",),
    "stability": ("phase_margin_deg",),
    "comparator": ("resolve_ns", "wrong_decisions", "latch_min_v"),
    "startup": ("start_us", "ibias_ua"),
    "phases": ("p1_end_ns", "p2_width_ns", "gap_ns", "missing_edges", "bit_errors"),
}

# the figure of each bench that a specification row bounds, with its limit
LIMITS = {
    "settle": ("settle_ns", "max", 80.0),
    "stability": ("phase_margin_deg", "min", 45.0),
    "comparator": ("resolve_ns", "max", 20.0),
    "startup": ("start_us", "max", 5.0),
}

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
_FAILURE = re.compile(r"^.*(Timestep too small|simulation\(s\) aborted|^\s*Error\b).*$", re.M)


class ReportError(ValueError):
    pass


def read_figures(text):
    """Every `name = number` line of an ngspice log, as the lowest and highest value printed."""
    figures = {}
    for name, value in _FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        low, high = figures.get(name, (number, number))
        figures[name] = (min(low, number), max(high, number))
    return figures


def show(values):
    return f"{values[0]:g}" if values[0] == values[1] else f"{values[0]:g} to {values[1]:g}"


def verdict(bench, figures):
    if bench not in LIMITS:
        return "printed"
    name, sense, limit = LIMITS[bench]
    if name not in figures:
        return f"no {name}"
    low, high = figures[name]
    value = high if sense == "max" else low
    met = value <= limit if sense == "max" else value >= limit
    return ("met" if met else "missed") + f", {name} {value:g} against {limit:g}"


def result(bench, log):
    """(figures, row) of one bench at one corner from its run log, or its failure."""
    if log is None:
        return "no run log", "not run"
    failure = _FAILURE.search(log)
    if failure:
        return failure.group(0).strip()[:120], "failed to run"
    figures = read_figures(log)
    shown = [f"{name} = {show(figures[name])}" for name in FIGURES[bench] if name in figures]
    return (", ".join(shown) or "no figure"), verdict(bench, figures)


def report(logs):
    """logs maps (bench, corner) to a run log's text, or None where there is none."""
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench was run once by ``make crossings`` at corners that combine",
             "the ends of the specification's ranges in ways the sign-off corners do not, on the",
             "schematic but for the first integrator, which is its extraction. The table is generated",
             "from those runs' logs by scripts/crossings.py.", ""]
    for corner, text in CORNERS.items():
        lines.append(f"* ``{corner}``: {text}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Corner", "     - Figures", "     - Row"]
    for bench in FIGURES:
        for corner in CORNERS:
            figures, row = result(bench, logs.get((bench, corner)))
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {figures}", f"     - {row}"]
    return "\n".join(lines) + "\n"


def main(run_root, output):
    logs = {}
    for bench in FIGURES:
        for corner in CORNERS:
            path = Path(run_root) / f"crossings.sim.{bench}" / "spec" / bench / corner / "run.log"
            logs[(bench, corner)] = path.read_text(errors="replace") if path.is_file() else None
    if all(text is None for text in logs.values()):
        raise ReportError(f"no run logs under {run_root}")
    Path(output).write_text(report(logs))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings.py SIGNOFF_BUILD_DIR OUTPUT")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ReportError) as error:
        sys.exit(f"crossings: {error}")
