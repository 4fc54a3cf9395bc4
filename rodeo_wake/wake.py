import numpy as np

from rodeo_wake.bitstream import WaveformError, rising_crossings

BAND = 0.01
SAMPLE_LEAD = 1e-9


def falling_crossings(time, signal, level):
    """Times where the signal falls through the level, interpolated between samples."""
    return rising_crossings(time, -signal, -level)


def settled_from(times, values, band=BAND):
    """Earliest time after which every sample lies within band x |final| of the final sample."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise WaveformError("fewer than two samples")
    final = values[-1]
    outside = np.flatnonzero(np.abs(values - final) > band * abs(final))
    if outside.size == 0:
        return times[0]
    return times[outside[-1] + 1]


def reset_levels(time, output, phase, vdd, start, lead=SAMPLE_LEAD):
    """The output sampled `lead` before each end of its reset phase after `start`."""
    ends = falling_crossings(time, phase, vdd / 2)
    ends = ends[ends > start]
    if ends.size < 2:
        raise WaveformError("fewer than two reset phases after enable")
    return ends, np.interp(ends - lead, time, output)


def wake_time(wave, vdd, currents, band=BAND):
    """Time from EN rising until every bias current and reset level stays within band of its final value."""
    for name in ("en", "p1", "p2", "o1p", "o1n", "o2p", "o2n", *currents):
        if name not in wave:
            raise WaveformError(f"no {name} in the waveform")
    time = wave["time"]

    en_edges = rising_crossings(time, wave["en"], vdd / 2)
    if en_edges.size == 0:
        raise WaveformError("EN never rises")
    t_en = en_edges[0]

    after = time > t_en
    settled = [settled_from(time[after], wave[name][after], band) for name in currents]
    for output, phase in (("o1p", "p1"), ("o1n", "p1"), ("o2p", "p2"), ("o2n", "p2")):
        ends, levels = reset_levels(time, wave[output], wave[phase], vdd, t_en)
        settled.append(settled_from(ends, levels, band))
    return max(settled) - t_en
