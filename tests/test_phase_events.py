import numpy as np
import pytest

from rodeo_wake import phase_events
from rodeo_wake.bitstream import WaveformError

PERIOD = 1 / 5.12e6
VDD = 1.2
EDGE = 0.2e-9
CONVERTED = 8
HOLD = phase_events.HOLD_CYCLES_SEEN
FIRST_FALL = 100e-9


def pulses(intervals, t_end):
    """0/VDD signal, high in each (start, stop) interval, with short linear edges."""
    times, values = [0.0], [0.0]
    for start, stop in intervals:
        times += [start, start + EDGE, stop, stop + EDGE]
        values += [0.0, VDD, VDD, 0.0]
    times.append(t_end)
    values.append(0.0)
    return np.array(times), np.array(values)


def phase_wave(decision, p1_end, p2_start, hold_p1_end, hold_p2_start):
    """CLK falls at FIRST_FALL + k PERIOD; each delay list holds one delay (s) per cycle from its fall.

    The first HOLD cycles are under hold, READY rises half a period before the first converted
    fall, and done rises only in the converted cycles."""
    cycles = HOLD + CONVERTED
    falls = FIRST_FALL + PERIOD * np.arange(cycles)
    t_end = falls[-1] + PERIOD
    t_ready = falls[HOLD] - PERIOD / 2

    p1_ends = list(hold_p1_end) + list(p1_end)
    p2_starts = list(hold_p2_start) + list(p2_start)
    signals = {
        "clk": [(t - PERIOD / 2, t) for t in falls],
        "ready": [(t_ready, t_end - 2 * EDGE)],
        "done": [(falls[HOLD + k] + d, falls[HOLD + k] + PERIOD / 2 - 5e-9) for k, d in enumerate(decision)],
        "p1": [(t - PERIOD / 2 + 1e-9, t + d) for t, d in zip(falls, p1_ends)],
        "p2": [(t + d, t + PERIOD / 2 - 1e-9) for t, d in zip(falls, p2_starts)],
    }
    grid = np.unique(np.concatenate([pulses(v, t_end)[0] for v in signals.values()]))
    wave = {"time": grid}
    for name, intervals in signals.items():
        times, values = pulses(intervals, t_end)
        wave[name] = np.interp(grid, times, values)
    return wave


def event_times(wave, cycles=CONVERTED):
    return phase_events.phase_event_times(wave["time"], wave["clk"], wave["ready"], wave["done"],
                                          wave["p1"], wave["p2"], VDD, cycles)


def delays_ns(values):
    return [v * 1e-9 for v in values]


def reference_wave(**changes):
    delays = {
        "decision": delays_ns([3.0, 5.5, 4.0, 7.25, 3.5, 6.0, 2.0, 4.5]),
        "p1_end": delays_ns([6.0, 8.5, 7.0, 10.25, 6.5, 9.0, 5.0, 7.5]),
        "p2_start": delays_ns([8.0, 11.0, 9.5, 12.75, 9.0, 16.5, 7.5, 10.0]),
        "hold_p1_end": delays_ns([40.0 - 0.25 * k for k in range(HOLD)]),
        "hold_p2_start": delays_ns([45.0 + 0.1 * k for k in range(HOLD)]),
    }
    delays.update(changes)
    return phase_wave(**delays)


def test_known_latest_and_earliest():
    times = event_times(reference_wave())
    assert times["decision_latest_ns"] == pytest.approx(7.25, abs=0.02)
    assert times["p1_end_latest_ns"] == pytest.approx(10.25, abs=0.02)
    assert times["p2_start_latest_ns"] == pytest.approx(16.5, abs=0.02)
    assert times["hold_p1_end_earliest_ns"] == pytest.approx(40.0 - 0.25 * (HOLD - 1), abs=0.02)
    assert times["hold_p2_start_latest_ns"] == pytest.approx(45.0 + 0.1 * (HOLD - 1), abs=0.02)


def test_worst_taken_in_either_order():
    early_first = delays_ns([2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0])
    late_first = early_first[::-1]
    hold_up = delays_ns([20.0 + 0.5 * k for k in range(HOLD)])
    for decision, hold_p1_end in ((early_first, hold_up), (late_first, hold_up[::-1])):
        times = event_times(reference_wave(decision=decision, hold_p1_end=hold_p1_end))
        assert times["decision_latest_ns"] == pytest.approx(9.0, abs=0.02)
        assert times["hold_p1_end_earliest_ns"] == pytest.approx(20.0, abs=0.02)


def test_delay_counts_from_the_fall_not_the_rise():
    times = event_times(reference_wave())
    assert times["p1_end_latest_ns"] < 0.25 * PERIOD * 1e9


def test_missing_decision_fails():
    wave = reference_wave()
    cut = wave["time"] > wave["time"][-1] - 1.5 * PERIOD
    wave["done"][cut] = 0.0
    with pytest.raises(WaveformError):
        event_times(wave)


def test_done_never_rising_fails():
    wave = reference_wave()
    wave["done"] = np.zeros_like(wave["done"])
    with pytest.raises(WaveformError, match="missing"):
        event_times(wave)


def test_too_few_converted_cycles_fail():
    with pytest.raises(WaveformError, match="CLK falls after READY"):
        event_times(reference_wave(), CONVERTED + 1)


def test_ready_never_rising_fails():
    wave = reference_wave()
    wave["ready"] = np.zeros_like(wave["ready"])
    with pytest.raises(WaveformError, match="READY"):
        event_times(wave)
