import re
import sys
from pathlib import Path

import pytest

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
    assert len(in_window(times, 7.5, 17.5)) == 21
    assert len(in_window(times, 18.0, 24.0)) == 7
    assert in_window(times, 24.5, 97.0) == []
    assert len(in_window(times, PERIOD / 2 + 0.5, PERIOD / 2 + 9.0)) == 18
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
    assert len(in_window(times, 12.0, 50.0)) == 39
    assert in_window(times, 0.5, 11.5) == []
    assert len(in_window(times, PERIOD / 2 + 0.5, PERIOD / 2 + 9.0)) == 18
    assert len(in_window(times, last * PERIOD + 12.0, last * PERIOD + 50.0)) == 39
    assert in_window(times, last * PERIOD + PERIOD / 2 + 9.5, step_guide.HOLD_CYCLES * PERIOD - 1) == []


def test_wake_windows_cover_the_time_out_sweep():
    wake = subcircuit("step_guide_wake")
    times = source_times(wake, "vguide")
    assert len(in_window(times, 15.0, 97.5)) == 83
    assert len(in_window(times, 50.0, 60.0)) == 11
    assert "td={first}" in wake


def test_margins_from_the_window_ends():
    events = {"decision_latest_ns": 7.2, "p1_end_latest_ns": 10.2, "p2_start_latest_ns": 16.5,
              "hold_p1_end_earliest_ns": 15.0, "hold_p2_start_latest_ns": 47.5}
    margins = step_guide.margins(events)
    assert margins["decision"] == pytest.approx(step_guide.DECISION[1] - 7.2)
    assert margins["p1_end"] == pytest.approx(step_guide.DECISION_TAIL[1] - 10.2)
    assert margins["p2_start"] == pytest.approx(step_guide.DECISION_TAIL[1] - 16.5)
    assert margins["hold_p1_end"] == pytest.approx(15.0 - step_guide.TIME_OUT[0])
    assert margins["hold_p2_start"] == pytest.approx(step_guide.TIME_OUT[1] - 47.5)


def test_margin_falls_when_an_event_leaves_its_window():
    inside = {"decision_latest_ns": 5.0, "p1_end_latest_ns": 10.0, "p2_start_latest_ns": 16.0,
              "hold_p1_end_earliest_ns": 15.0, "hold_p2_start_latest_ns": 47.0}
    late = dict(inside, decision_latest_ns=step_guide.DECISION[1] + 0.5)
    early = dict(inside, hold_p1_end_earliest_ns=step_guide.TIME_OUT[0] - 0.5)
    assert min(step_guide.margins(inside).values()) > 0
    assert step_guide.margins(late)["decision"] == pytest.approx(-0.5)
    assert step_guide.margins(early)["hold_p1_end"] == pytest.approx(-0.5)


def test_margins_need_every_event():
    with pytest.raises(KeyError):
        step_guide.margins({"decision_latest_ns": 7.0})


def deck_en_times():
    """EN times in ns of every deck that includes the guide from time zero."""
    times = {}
    for deck in ("dc.sp", "dc_after_sleep.sp", "sleep.sp", "timestep_case.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include benches/step_guide.spice" in text
        times[deck] = float(re.search(r"^\.param .*\bten=([\d.]+)n", text, flags=re.MULTILINE).group(1))
    sys.path.insert(0, str(ROOT / "benches"))
    import wake_cases
    for case, (_, ten) in wake_cases.CASES.items():
        times[f"wake case {case}"] = float(ten.rstrip("n"))
    return times


def test_windows_follow_each_decks_en():
    # CLK rises half a period after each fall's cycle starts, READY on the 66th rise after EN
    for deck, ten in deck_en_times().items():
        en_cycle = int(ten // PERIOD)
        ready_cycle = en_cycle + 66
        assert en_cycle < 3, deck
        assert step_guide.WAKE_FIRST <= en_cycle + 2 < step_guide.WAKE_FIRST + step_guide.WAKE_CYCLES - 6, deck
        assert step_guide.RUN_FIRST <= ready_cycle - 2, deck
        assert step_guide.HOLD_CYCLES >= ready_cycle + 1, deck
