import numpy as np

from rodeo_wake.bitstream import WaveformError, rising_crossings

BAND = 0.01
SAMPLE_LEAD = 1e-9
CURRENT_FINAL_WINDOW = 2e-6
LEVEL_FINAL_SAMPLES = 8
MIN_WINDOW = 20e-6


def falling_crossings(time, signal, level):
    """Times where the signal falls through the level, interpolated between samples."""
    return rising_crossings(time, -signal, -level)


def settled_from(times, values, final, band=BAND):
    """Earliest time after which every sample lies within band x |final| of final."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise WaveformError("fewer than two samples")
    outside = np.flatnonzero(np.abs(values - final) > band * abs(final))
    if outside.size == 0:
        return times[0]
    if outside[-1] == values.size - 1:
        raise WaveformError("the last sample is outside the band of the final value")
    return times[outside[-1] + 1]


def reset_levels(time, output, phase, vdd, start, stop, lead=SAMPLE_LEAD):
    """The output sampled `lead` before each end of its reset phase between start and stop."""
    ends = falling_crossings(time, phase, vdd / 2)
    ends = ends[(ends > start) & (ends < stop)]
    if ends.size < LEVEL_FINAL_SAMPLES + 2:
        raise WaveformError("too few reset phases between enable and READY")
    return ends, np.interp(ends - lead, time, output)


def wake_time(wave, vdd, currents, band=BAND):
    """Time from EN rising until every bias current and reset level stays within band of its final value.

    A bias current's final value is its mean over the last 2 us of the window, which must reach
    20 us past EN. A reset level is judged under hold, from EN to READY, against the mean of its
    last eight samples before READY, because in conversion it carries the input charge."""
    for name in ("en", "ready", "p1", "p2", "o1p", "o1n", "o2p", "o2n", *currents):
        if name not in wave:
            raise WaveformError(f"no {name} in the waveform")
    time = wave["time"]

    en_edges = rising_crossings(time, wave["en"], vdd / 2)
    if en_edges.size == 0:
        raise WaveformError("EN never rises")
    t_en = en_edges[0]
    if time[-1] - t_en < MIN_WINDOW:
        raise WaveformError(f"window ends {(time[-1] - t_en) * 1e6:.2f} us after EN, 20 us needed")
    ready_edges = rising_crossings(time, wave["ready"], vdd / 2)
    ready_edges = ready_edges[ready_edges > t_en]
    if ready_edges.size == 0:
        raise WaveformError("READY never rises after EN")
    t_ready = ready_edges[0]

    after = time > t_en
    final_span = time > time[-1] - CURRENT_FINAL_WINDOW
    settled = []
    for name in currents:
        final = float(np.mean(wave[name][final_span]))
        settled.append(settled_from(time[after], wave[name][after], final, band))
    for output, phase in (("o1p", "p1"), ("o1n", "p1"), ("o2p", "p2"), ("o2n", "p2")):
        ends, levels = reset_levels(time, wave[output], wave[phase], vdd, t_en, t_ready)
        final = float(np.mean(levels[-LEVEL_FINAL_SAMPLES:]))
        settled.append(settled_from(ends, levels, final, band))
    return max(settled) - t_en
