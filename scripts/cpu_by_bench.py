#!/usr/bin/env python3
"""CPU of each ngspice run while a sign-off runs, summed by configuration and bench.

    cpu_by_bench.py watch PID OUT    polls /proc every second until PID ends, writes OUT
    cpu_by_bench.py summary OUT      prints CPU-minutes by configuration and bench
"""
import json
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

RUN_PATH = re.compile(r"/signoff/(?P<config>[^/]+)/(?:(?P<fault>faults?/[^/]+)/)?.*?spec/(?P<bench>[^/]+)/")


def cpu_seconds(stat_text, ticks=None):
    """User plus system CPU of a process (and its reaped children) from its /proc stat line."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    head, separator, rest = stat_text.rpartition(")")
    if not separator or "(" not in head:
        raise ValueError(f"not a stat line: {stat_text[:60]!r}")
    fields = rest.split()
    if len(fields) < 15:
        raise ValueError(f"stat line too short: {stat_text[:60]!r}")
    utime, stime, cutime, cstime = (int(value) for value in fields[11:15])
    return (utime + stime + cutime + cstime) / ticks


def run_kind(command_line, cwd=""):
    """(configuration, bench) of a run from the path of its deck, or from the folder that it ran
    in when a command bench starts ngspice on a relative deck; None outside a sign-off run."""
    match = RUN_PATH.search(command_line) or RUN_PATH.search(cwd.rstrip("/") + "/")
    if not match:
        return None
    bench = match.group("bench")
    if match.group("fault"):
        bench += " (fault)"
    return match.group("config"), bench


def snapshot(proc=Path("/proc")):
    seen = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command_line = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            if "ngspice" not in command_line.split(" ", 1)[0]:
                continue
            cwd = os.readlink(entry / "cwd")
            seen[entry.name] = (command_line, cwd, cpu_seconds((entry / "stat").read_text()))
        except (OSError, ValueError):
            continue
    return seen


def watch(pid, out):
    runs = {}
    while Path(f"/proc/{pid}").exists():
        for process, (command_line, cwd, seconds) in snapshot().items():
            runs[process] = {"command": command_line, "cwd": cwd, "cpu_s": seconds}
        time.sleep(1)
    Path(out).write_text(json.dumps(runs, indent=1))


def summary(runs):
    totals = defaultdict(float)
    counts = defaultdict(int)
    for run in runs.values():
        kind = run_kind(run["command"], run.get("cwd", ""))
        if kind is None:
            kind = ("outside", "ngspice")
        totals[kind] += run["cpu_s"]
        counts[kind] += 1
    return {kind: (counts[kind], totals[kind] / 60) for kind in sorted(totals)}


def main(argv):
    if len(argv) == 3 and argv[0] == "watch":
        watch(int(argv[1]), argv[2])
        return 0
    if len(argv) == 2 and argv[0] == "summary":
        runs = json.loads(Path(argv[1]).read_text())
        if not runs:
            raise ValueError(f"{argv[1]}: no ngspice run was seen")
        rows = summary(runs)
        print("| Configuration | Bench | Runs | CPU-minutes |")
        print("|---|---|---|---|")
        for (config, bench), (count, minutes) in rows.items():
            print(f"| {config} | {bench} | {count} | {minutes:.1f} |")
        print(f"| all | | {sum(c for c, _ in rows.values())} | {sum(m for _, m in rows.values()):.1f} |")
        return 0
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_by_bench: {error}")
