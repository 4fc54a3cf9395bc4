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


def test_every_cycle_windows():
    times = source_times(step_guide.guide_text(), "vguide_cycle")
    assert len(in_window(times, 1.5, 9.0)) == 31
    assert len(in_window(times, 15.0, 24.0)) == 10
    assert in_window(times, 24.5, 97.0) == []
    assert len(in_window(times, PERIOD / 2 + 0.5, PERIOD / 2 + 9.0)) == 9
    assert times[-1] == round(PERIOD, 4)


def test_hold_windows_end_after_their_cycles():
    hold = step_guide.guide_text().split(".subckt step_guide_hold")[1].split(".ends")[0]
    times = source_times(hold, "vguide")
    last = step_guide.HOLD_CYCLES - 1
    assert len(in_window(times, 25.0, 50.0)) == 26
    assert len(in_window(times, last * PERIOD + 25.0, last * PERIOD + 50.0)) == 26
    assert in_window(times, last * PERIOD + 50.5, step_guide.HOLD_CYCLES * PERIOD - 1) == []


def test_wake_windows_cover_the_time_out_sweep():
    wake = step_guide.guide_text().split(".subckt step_guide_wake")[1].split(".ends")[0]
    times = source_times(wake, "vguide")
    assert len(in_window(times, 15.0, 97.5)) == 166
    assert len(in_window(times, 50.0, 60.0)) == 21
    assert "td={first}" in wake
