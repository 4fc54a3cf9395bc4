#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402
import dc_bench  # noqa: E402

# wake ends with READY near 13.2 us; the converted cycles are timed from 15 to 20 us
MARKS = (("wake", "13.2u"), ("start", "15u"), ("end", "20u"))
WAKE_US = 13.2
CONVERSION_US = 5.0

# ngspice expands $ in its own commands, so the shell reads the simulator's CPU time from a script
MARK_SCRIPT = """pid=$PPID
while [ "$pid" -gt 1 ]; do
    read -r stat < /proc/$pid/stat
    case "$stat" in *"(ngspice)"*) echo "$1 $stat" >> cpu_marks.txt; exit 0;; esac
    set -- "$1" $(echo "$stat" | sed 's/.*) //')
    pid=$3
done
exit 1
"""


class ProbeError(RuntimeError):
    pass


def control_text():
    lines = [".control", "set num_threads=1", "save v(ready)"]
    for index, (name, time) in enumerate(MARKS):
        if index == 0:
            lines += [f"stop when time > {time}", f"tran 1n {MARKS[-1][1]} 0 10n uic"]
        elif index < len(MARKS) - 1:
            lines += ["delete all", f"stop when time > {time}", "resume"]
        else:
            lines += ["delete all", "resume"]
        lines += [f"shell sh cpu_mark.sh {name}", f'echo "probe_mark {name}"', "rusage accept traniter"]
    return "\n".join(lines + [".endc", ".end", ""])


def deck_text(header, netlist):
    """The dc deck with signoff's header and netlist and the probe's control."""
    return dc_bench.deck_text(header, netlist, "* cpu probe of the dc deck", control_text())


def marks(stat_text, log_text):
    """CPU seconds, accepted timepoints and Newton iterations at each mark."""
    seconds = {}
    for line in stat_text.splitlines():
        name, rest = line.split(" ", 1)
        fields = rest.split(")", 1)[1].split()
        seconds[name] = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    result = {}
    for name, _ in MARKS:
        block = re.search(rf"probe_mark {name}\s*\n(.*?)(?=probe_mark|\Z)", log_text, flags=re.S)
        if name not in seconds or block is None:
            raise ProbeError(f"no mark {name}")
        points = re.search(r"Accepted timepoints\s*=\s*(\d+)", block.group(1))
        iterations = re.search(r"Transient iterations\s*=\s*(\d+)", block.group(1))
        if points is None or iterations is None:
            raise ProbeError(f"mark {name} has no timepoint or iteration count")
        result[name] = (seconds[name], int(points.group(1)), int(iterations.group(1)))
    return result


def figures(result, fclk):
    wake, start, end = (result[name] for name, _ in MARKS)
    if not wake[0] <= start[0] <= end[0] or not wake[1] < start[1] < end[1]:
        raise ProbeError("marks out of order")
    cycles = CONVERSION_US * 1e-6 * fclk
    return {
        "wake_cpu_s_per_us": wake[0] / WAKE_US,
        "conversion_cpu_s_per_us": (end[0] - start[0]) / CONVERSION_US,
        "conversion_points_per_cycle": (end[1] - start[1]) / cycles,
        "conversion_iterations_per_cycle": (end[2] - start[2]) / cycles,
    }


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        fclk = float(os.environ["SIGNOFF_FCLK"])
    except KeyError as missing:
        raise ProbeError(f"{missing} is not set") from None
    (run_dir / "deck.sp").write_text(deck_text(header, netlist))
    (run_dir / "cpu_mark.sh").write_text(MARK_SCRIPT)
    (run_dir / "cpu_marks.txt").unlink(missing_ok=True)
    text = block_runs.finish("cpu probe", block_runs.start(run_dir, "probe.log"), run_dir, "probe.log")
    stats = run_dir / "cpu_marks.txt"
    if not stats.exists():
        raise ProbeError("no CPU marks written")
    for name, value in figures(marks(stats.read_text(), text), fclk).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError, ProbeError, block_runs.RunError) as error:
        print(f"cpu_probe: {error}", file=sys.stderr)
        sys.exit(1)
