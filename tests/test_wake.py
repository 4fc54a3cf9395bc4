import numpy as np
import pytest

from rodeo_wake.bitstream import WaveformError
from rodeo_wake.wake import falling_crossings, reset_levels, settled_from, wake_time

VDD = 1.2
PERIOD = 200e-9
T_EN = 1e-6
T_READY = 14e-6


def test_settled_from_known_answer():
    times = np.arange(6) * 1e-6
    values = [1.0, 0.5, 0.2, 0.104, 0.1005, 0.1]
    # 0.104 is 4 % off the final 0.1 and 0.1005 is 0.5 %
    assert settled_from(times, values, 0.1) == pytest.approx(4e-6)


def test_settled_from_already_settled():
    times = np.arange(3) * 1e-6
    assert settled_from(times, [2.0, 2.001, 2.0], 2.0) == 0.0


def test_settled_from_needs_two_samples():
    with pytest.raises(WaveformError):
        settled_from([0.0], [1.0], 1.0)


def test_settled_from_fails_when_still_outside_at_the_end():
    with pytest.raises(WaveformError, match="last sample"):
        settled_from(np.arange(3) * 1e-6, [1.0, 1.0, 1.1], 1.0)


def test_falling_crossings_only_falling():
    time = np.arange(5.0)
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert falling_crossings(time, signal, 0.5) == pytest.approx([1.5, 3.5])


def _wave(settle_a1=3e-6, settle_ph=2e-6, reset_step_cycle=20, end=23e-6):
    time = np.arange(0, end, 1e-9)
    cycle = np.floor(time / PERIOD)
    phase = (time % PERIOD) / PERIOD
    en = np.where(time > T_EN, VDD, 0.0)
    ready = np.where(time > T_READY, VDD, 0.0)
    p1 = np.where(phase < 0.55, VDD, 0.0)
    p2 = np.where((phase > 0.6) & (phase < 0.98), VDD, 0.0)
    # currents: 10 uA, off by 5 % until their settling time
    i_a1 = np.where(time < settle_a1, 10.5e-6, 10e-6)
    i_ph = np.where(time < settle_ph, 10.5e-6, 10e-6)
    # reset level 0.9 V, 0.8 V in the first reset_step_cycle cycles, +-30 mV with the bit after READY
    level = np.where(cycle < reset_step_cycle, 0.8, 0.9)
    level = np.where(time > T_READY, 0.9 + 0.03 * np.where(cycle % 2 == 0, 1, -1), level)
    wave = {"time": time, "en": en, "ready": ready, "p1": p1, "p2": p2, "i_a1": i_a1, "i_ph": i_ph}
    for name in ("o1p", "o1n", "o2p", "o2n"):
        wave[name] = level.copy()
    return wave


def test_wake_time_reset_level_dominates():
    wave = _wave(reset_step_cycle=30)
    # the second integrator's reset ends latest, at 30.98 periods; EN at 1 us
    expected = 30 * PERIOD + 0.98 * PERIOD - T_EN
    assert wake_time(wave, VDD, ("i_a1", "i_ph")) == pytest.approx(expected, abs=2e-9)


def test_wake_time_current_dominates_in_both_orders():
    wave = _wave(settle_a1=8e-6, settle_ph=2e-6, reset_step_cycle=5)
    forward = wake_time(wave, VDD, ("i_a1", "i_ph"))
    backward = wake_time(wave, VDD, ("i_ph", "i_a1"))
    assert forward == pytest.approx(7e-6, abs=2e-9)
    assert backward == forward


def test_reset_level_in_conversion_is_not_judged():
    # the +-30 mV after READY is 3 % of the level and must not count
    wave = _wave(reset_step_cycle=5)
    assert wake_time(wave, VDD, ("i_a1", "i_ph")) == pytest.approx(2e-6, abs=2e-9)


def test_current_final_value_is_the_end_of_the_window():
    wave = _wave(reset_step_cycle=5)
    # 5 % low for the last 3 us: the early samples are now off
    wave["i_a1"] = np.where(wave["time"] > 20e-6, 9.5e-6, wave["i_a1"])
    assert wake_time(wave, VDD, ("i_a1",)) == pytest.approx(19e-6, abs=2e-9)


def test_reset_level_taken_at_the_end_of_the_phase():
    time = np.arange(0, 4e-6, 1e-9)
    phase = np.where((time % PERIOD) < 100e-9, VDD, 0.0)
    # the output is 1 V late in the phase and 0 V early in it
    output = np.where((time % PERIOD) > 50e-9, 1.0, 0.0)
    ends, levels = reset_levels(time, output, phase, VDD, 0.0, 4e-6)
    assert np.all(levels == 1.0)
    assert ends[0] == pytest.approx(100e-9, abs=1e-9)


def test_short_window_fails():
    wave = _wave(end=19e-6)
    with pytest.raises(WaveformError, match="20 us"):
        wake_time(wave, VDD, ("i_a1",))


@pytest.mark.parametrize("name", ["o2n", "ready"])
def test_missing_column_fails(name):
    wave = _wave()
    del wave[name]
    with pytest.raises(WaveformError):
        wake_time(wave, VDD, ("i_a1",))


def test_no_enable_fails():
    wave = _wave()
    wave["en"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError):
        wake_time(wave, VDD, ("i_a1",))


def test_no_ready_fails():
    wave = _wave()
    wave["ready"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError, match="READY"):
        wake_time(wave, VDD, ("i_a1",))


def test_no_reset_phase_fails():
    wave = _wave()
    wave["p1"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError):
        wake_time(wave, VDD, ("i_a1",))
