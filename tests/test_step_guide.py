import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import step_guide  # noqa: E402

PERIOD = 1e9 / 5.12e6


def source_times(text, name):
    """Corner times in ns of one source's PWL, continuation lines included."""
    match = re.search(rf"^{name} .*?pwl\((.*?)\)", text, flags=re.MULTILINE | re.DOTALL)
    fields = match.group(1).replace("\n+", " ").split()
    return [float(field.rstrip("n")) for field in fields[0::2]]


def in_window(times, start, stop):
    return [t for t in times if start - 1e-3 <= t <= stop + 1e-3]


def test_committed_guide_is_generated():
    assert (ROOT / "benches" / "step_guide.spice").read_text() == step_guide.guide_text()


def subcircuit(name):
    return step_guide.guide_text().split(f".subckt {name}")[1].split(".ends")[0]


def test_converting_cycle_windows():
    run = subcircuit("step_guide_run")
    times = source_times(run, "vguide")
    assert len(in_window(times, 1.5, 7.0)) == 23
    assert len(in_window(times, 7.5, 14.0)) == 14
    assert len(in_window(times, 15.0, 24.0)) == 10
    assert in_window(times, 24.5, 97.0) == []
    assert len(in_window(times, PERIOD / 2 + 0.5, PERIOD / 2 + 9.0)) == 9
    assert times[-1] == round(PERIOD, 4)
    assert "r=0 td={first}" in run


def test_converting_windows_start_before_ready():
    # READY rises on the 66th CLK rise after EN, and EN comes within the first three cycles
    text = step_guide.guide_text()
    first = float(re.search(r"^xguide_run .*first=([\d.]+)n", text, flags=re.MULTILINE).group(1))
    assert first == round(step_guide.RUN_FIRST * PERIOD, 4)
    assert 3 * PERIOD < first < 66 * PERIOD


def test_hold_windows_end_after_their_cycles():
    times = source_times(subcircuit("step_guide_hold"), "vguide")
    last = step_guide.HOLD_CYCLES - 1
    assert len(in_window(times, 15.0, 50.0)) == 36
    assert len(in_window(times, PERIOD / 2 + 0.5, PERIOD / 2 + 9.0)) == 9
    assert len(in_window(times, last * PERIOD + 15.0, last * PERIOD + 50.0)) == 36
    assert in_window(times, last * PERIOD + PERIOD / 2 + 9.5, step_guide.HOLD_CYCLES * PERIOD - 1) == []


def test_wake_windows_cover_the_time_out_sweep():
    wake = subcircuit("step_guide_wake")
    times = source_times(wake, "vguide")
    assert len(in_window(times, 15.0, 97.5)) == 83
    assert len(in_window(times, 50.0, 60.0)) == 11
    assert "td={first}" in wake
