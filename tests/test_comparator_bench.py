"""Latch node and supply current measurements of the comparator bench.

The measurement sections are taken from benches/comparator.sp as they stand and
run by ngspice on made-up waveforms with the bench's node names.
"""

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "comparator.sp"
CASES = ["xhp", "xhn", "xlp", "xln", "xext"]
SUPPLY_CASES = ["xhp", "xhn", "xlp", "xln"]
VDD = 1.2
PERIOD = 195.3125e-9


def bench_section(first, last):
    """Lines of the bench's control block from the comment `first` up to `last`."""
    lines = BENCH.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    stop = next(i for i, line in enumerate(lines) if i > start and line.startswith(last))
    return "\n".join(lines[start:stop])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def latch_pair(dip=-0.01, dip_node="xp", split=True, split_low=0.02):
    """Latch node waveforms: reset at 0, a dip at release, a common-mode rise, then xp wins."""
    base = [(0, 0), (20.9e-9, 0), (21.0e-9, 0), (21.2e-9, 0), (22e-9, 0.45), (23e-9, 0.45)]
    dipped = [(t, dip if t == 21.0e-9 else v) for t, v in base]
    if split:
        tail_xp, tail_xn = [(24e-9, 1.2)], [(24e-9, split_low)]
    else:
        tail_xp = tail_xn = [(60e-9, 0.45)]
    xp = (dipped if dip_node == "xp" else base) + tail_xp
    xn = (dipped if dip_node == "xn" else base) + tail_xn
    return xp, xn


def run_deck(tmp_path, waves, latch_edges=None, supply=None, off_current=0.0):
    """waves: case -> (xp points, xn points); supply: case -> current points."""
    latch_edges = latch_edges or {}
    supply = supply or {}
    text = ["comparator bench measurement test", ".csparam supply=1.2", f".csparam period={PERIOD}"]
    names = CASES + ["xoff"]
    for name in names:
        xp, xn = waves.get(name, ([(0, 0), (60e-9, 0)], [(0, 0), (60e-9, 0)]))
        edge = latch_edges.get(name, 20e-9)
        latch = [(0, 0)] if edge is None else [(0, 0), (edge, 0), (edge + 0.2e-9, VDD), (60e-9, VDD)]
        current = supply.get(name, [(0, 0), (60e-9, 0)])
        if name == "xoff":
            current = [(0, off_current), (60e-9, off_current)]
        text += [
            f".subckt inner_{name} gnd",
            f"vxp xp gnd {pwl(xp)}",
            f"vxn xn gnd {pwl(xn)}",
            ".ends",
            f".subckt case_{name} gnd",
            f"vl latch gnd {pwl(latch)}",
            "vdut vd gnd 0",
            f"idut vd gnd {pwl(current)}",
            f"xdut gnd inner_{name}",
            ".ends",
            f"{name} 0 case_{name}",
        ]
    text += [
        ".control",
        "set num_threads=1",
        "tran 0.05n 300n",
        "let half = supply/2",
        bench_section("* lowest latch node", "* supply current"),
        bench_section("* supply current", "* the current into each"),
        ".endc",
        ".end",
    ]
    deck = tmp_path / "measure.sp"
    deck.write_text("\n".join(text) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_latch_min_known_answer(tmp_path):
    waves = {name: latch_pair(dip=-0.01) for name in CASES}
    waves["xlp"] = latch_pair(dip=-0.2, dip_node="xn")
    figures = run_deck(tmp_path, waves)
    assert figures["latch_unresolved"] == 0
    assert figures["latch_min_v"] == pytest.approx(-0.2, abs=2e-3)


@pytest.mark.parametrize("low_case,other_case", [("xhp", "xext"), ("xext", "xhp")])
def test_latch_min_takes_the_lowest_in_either_order(tmp_path, low_case, other_case):
    waves = {name: latch_pair(dip=-0.02) for name in CASES}
    waves[low_case] = latch_pair(dip=-0.1, dip_node="xp")
    waves[other_case] = latch_pair(dip=-0.05, dip_node="xn")
    figures = run_deck(tmp_path, waves)
    assert figures["latch_min_v"] == pytest.approx(-0.1, abs=2e-3)


def test_latch_min_positive_level(tmp_path):
    # a reset level above VSS must come out positive, not clipped or negated
    waves = {}
    for name in CASES:
        xp, xn = latch_pair(dip=0.0, split_low=0.1)
        lift = [(t, v + 0.03) for t, v in xp]
        waves[name] = (lift, [(t, v + 0.03) for t, v in xn])
    figures = run_deck(tmp_path, waves)
    assert figures["latch_min_v"] == pytest.approx(0.03, abs=2e-3)


def test_latch_min_ignores_what_follows_the_split(tmp_path):
    waves = {}
    for name in CASES:
        xp, xn = latch_pair(dip=-0.01)
        # the loser undershoots well after the nodes have parted
        xn = [(t, v) for t, v in xn if t < 24e-9] + [(24e-9, 0.02), (30e-9, -0.3), (31e-9, 0.0), (60e-9, 0.0)]
        waves[name] = (xp, xn)
    figures = run_deck(tmp_path, waves)
    assert figures["latch_min_v"] == pytest.approx(-0.01, abs=2e-3)


def test_latch_min_missing_split_fails(tmp_path):
    waves = {name: latch_pair() for name in CASES}
    waves["xhn"] = latch_pair(split=False)
    figures = run_deck(tmp_path, waves)
    assert figures["latch_unresolved"] == 1
    assert "latch_min_v" not in figures


def test_latch_min_missing_latch_edge_fails(tmp_path):
    waves = {name: latch_pair() for name in CASES}
    figures = run_deck(tmp_path, waves, latch_edges={"xln": None})
    assert figures["latch_unresolved"] >= 1
    assert "latch_min_v" not in figures


def square(level_before, level_latched, level_after):
    """Supply current: one level before the latch edge, one while it is high, one after."""
    return [(0, level_before), (20e-9, level_before), (20.1e-9, level_latched),
            (50e-9, level_latched), (50.1e-9, level_after), (60e-9, level_after)]


@pytest.mark.parametrize("high_case", ["xhp", "xln"])
def test_latch_current_known_answer_and_worst(tmp_path, high_case):
    waves = {name: latch_pair() for name in CASES}
    supply = {name: square(30e-6, 40e-6, 30e-6) for name in SUPPLY_CASES}
    supply[high_case] = square(30e-6, 80e-6, 30e-6)
    figures = run_deck(tmp_path, waves, supply=supply, off_current=5e-9)
    assert figures["idd_latch_ua"] == pytest.approx(80, rel=0.02)
    assert figures["pd_current_na"] == pytest.approx(5, rel=0.02)


def test_power_down_current_sign(tmp_path):
    # current flowing back into the supply is still reported as its magnitude
    waves = {name: latch_pair() for name in CASES}
    figures = run_deck(tmp_path, waves, off_current=-7e-9)
    assert figures["pd_current_na"] == pytest.approx(7, rel=0.02)
