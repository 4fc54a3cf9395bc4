import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "phases.sp"
VDD = 1.2
PERIOD = 195.3125e-9
EDGE = 0.2e-9
CYCLES = 16
P2_END = 0.5e-9
GAP = 3e-9
DECIDED = [10.0, 12.5, 9.0, 11.0, 10.5, 9.5, 12.0, 10.0, 11.5]


def control_block():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def pwl(intervals, high=VDD):
    """0/high levels, high in each (start, stop) interval, as an ngspice pwl source."""
    points = [(0.0, 0.0)]
    for start, stop in intervals:
        points += [(start, 0.0), (start + EDGE, high), (stop, high), (stop + EDGE, 0.0)]
    points.append((3.2e-6, 0.0))
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def complement(intervals):
    times = [0.0] + [t for pair in intervals for t in pair] + [3.2e-6]
    return list(zip(times[::2], times[1::2]))


def run_deck(tmp_path, p1_end_ns, decides, p2_cycles=CYCLES):
    """Phases of every cycle k from CLK rise k PERIOD: p1 ends p1_end_ns[k] after the CLK fall and
    done rises 4 ns before it where decides[k], p2 runs from 3 ns after p1 to just past the next
    rise in the first p2_cycles. The bench measures cycles 3 to 11, the entries 0 to 8 of both lists."""
    ends = [10.0] * 3 + list(p1_end_ns) + [10.0] * (CYCLES - 3 - len(p1_end_ns))
    decided = [True] * 3 + list(decides) + [True] * (CYCLES - 3 - len(decides))
    clk, p1, p2, done = [], [], [], []
    for k in range(CYCLES):
        rise = k * PERIOD
        fall = rise + PERIOD / 2
        end = fall + ends[k] * 1e-9
        clk.append((rise, fall))
        p1.append((rise + 2e-9, end))
        if k < p2_cycles:
            p2.append((end + GAP, rise + PERIOD + P2_END))
        if decided[k]:
            done.append((end - 4e-9, rise + PERIOD))
    lines = [
        "phases bench measurement test",
        f".csparam supply={VDD}",
        f".csparam period={PERIOD}",
        f"vclk clk 0 {pwl(clk)}",
        f"vp1 p1 0 {pwl(p1)}",
        f"vp1b p1b 0 {pwl(complement(p1))}",
        f"vp2 p2 0 {pwl(p2)}",
        f"vp2b p2b 0 {pwl(complement(p2))}",
        f"vdone done 0 {pwl(done)}",
        f"ven clk_en 0 {pwl([(400e-9, 2500e-9)])}",
        "vlatch latch 0 0",
        "voutp outp 0 0",
        "vq1 q1 0 0",
        "vlq lq 0 0",
        "vplate plate 0 0.5",
        "vdsrc dsrc 0 0",
    ]
    for name in ("vddph", "vddcmp", "vddff"):
        lines += [f"{name} {name} 0 {VDD}", f"r{name} {name} 0 100k"]
    lines += [control_block(), ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE)}


def p2_ns(p1_end_ns):
    return (PERIOD / 2 + P2_END - GAP) * 1e9 - p1_end_ns


@pytest.mark.parametrize("timeouts", [(38.0, 41.0), (41.0, 38.0)])
def test_decided_and_timeout_p2_apart(tmp_path, timeouts):
    ends = DECIDED[:5] + list(timeouts) + DECIDED[7:]
    figures = run_deck(tmp_path, ends, [True] * 5 + [False, False] + [True] * 2)
    assert figures["timeout_cycles"] == 2
    assert figures["missing_edges"] == 0
    assert figures["p2_decided_min_ns"] == pytest.approx(p2_ns(12.5), abs=0.01)
    assert figures["p2_timeout_ns"] == pytest.approx(p2_ns(41.0), abs=0.01)
    assert figures["p2_width_ns"] == pytest.approx(p2_ns(41.0), abs=0.01)
    assert figures["p1_end_ns"] == pytest.approx(41.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_least_decided_p2_in_either_order(tmp_path, order):
    figures = run_deck(tmp_path, DECIDED[::order], [True] * 9)
    assert figures["p2_decided_min_ns"] == pytest.approx(p2_ns(12.5), abs=0.01)
    assert figures["p2_width_ns"] == figures["p2_decided_min_ns"]


def test_no_timeout_prints_no_timeout_p2(tmp_path):
    figures = run_deck(tmp_path, DECIDED, [True] * 9)
    assert figures["timeout_cycles"] == 0
    assert "p2_timeout_ns" not in figures


def test_only_timeouts_print_no_decided_p2(tmp_path):
    figures = run_deck(tmp_path, [40.0] * 9, [False] * 9)
    assert figures["timeout_cycles"] == 9
    assert figures["p2_timeout_ns"] == pytest.approx(p2_ns(40.0), abs=0.01)
    assert "p2_decided_min_ns" not in figures


def test_missing_p2_prints_no_widths(tmp_path):
    figures = run_deck(tmp_path, DECIDED, [True] * 9, p2_cycles=8)
    assert figures["missing_edges"] == 4
    for name in ("p2_width_ns", "p2_decided_min_ns", "p2_timeout_ns"):
        assert name not in figures
