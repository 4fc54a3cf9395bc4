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

# the figure of each bench that a specification row bounds, with its limit
LIMITS = {
    "settle": ("settle_ns", "max", 80.0),
    "stability": ("phase_margin_deg", "min", 45.0),
    "comparator": ("resolve_ns", "max", 20.0),
    "startup": ("start_us", "max", 5.0),
}


class ReportError(ValueError):
    pass


def read_log(text, bench):
    """Figures of one `signoff sim` log, keyed by corner; a corner with no figures keeps its message."""
    results = {}
    pattern = re.compile(rf"^{re.escape(bench)} (\w+)(?: [^:]*)?: (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in CORNERS:
            continue
        corner, body = match.groups()
        figures = {}
        for item in body.split(", "):
            pair = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", item)
            try:
                figures[pair.group(1)] = float(pair.group(2))
            except (AttributeError, ValueError):
                figures = None
                break
        entry = results.setdefault(corner, {"figures": {}, "messages": []})
        if figures is None:
            entry["messages"].append(body.strip())
        else:
            entry["figures"].update(figures)
    return results


def verdict(bench, figures):
    if bench not in LIMITS:
        return "printed"
    name, sense, limit = LIMITS[bench]
    if name not in figures:
        return f"no {name}"
    value = figures[name]
    met = value <= limit if sense == "max" else value >= limit
    return ("met" if met else "missed") + f", {name} {value:g} against {limit:g}"


def report(logs):
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench was run once by ``make crossings`` on the schematic at",
             "corners that combine the ends of the specification's ranges in ways the sign-off",
             "corners do not. The table is generated from those runs by scripts/crossings.py.", ""]
    for corner, text in CORNERS.items():
        lines.append(f"* ``{corner}``: {text}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Corner", "     - Figures", "     - Row"]
    for bench, text in logs.items():
        results = read_log(text, bench)
        for corner in CORNERS:
            entry = results.get(corner)
            if entry is None or (not entry["figures"] and not entry["messages"]):
                figures, row = "no result", "not run"
            elif not entry["figures"]:
                figures, row = "; ".join(entry["messages"]), "failed to run"
            else:
                figures = ", ".join(f"{k} = {v:g}" for k, v in entry["figures"].items())
                row = verdict(bench, entry["figures"])
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {figures}", f"     - {row}"]
    return "\n".join(lines) + "\n"


def main(log_dir, output):
    logs = {}
    for path in sorted(Path(log_dir).glob("*.log")):
        logs[path.stem] = path.read_text()
    if not logs:
        raise ReportError(f"no logs in {log_dir}")
    Path(output).write_text(report(logs))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings.py LOG_DIR OUTPUT")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ReportError) as error:
        sys.exit(f"crossings: {error}")
