import numpy as np

from .bitstream import WaveformError, rising_crossings

HOLD_CYCLES_SEEN = 16


def falling_crossings(time, signal, level):
    return rising_crossings(time, -signal, -level)


def delays_after(references, events, period):
    """Delay from each reference time to the first event after it, which must come within a period."""
    events = np.sort(events)
    k = np.searchsorted(events, references, side="right")
    if np.any(k >= events.size):
        raise WaveformError("an event is missing after the last reference edge")
    delays = events[k] - references
    late = delays >= period
    if np.any(late):
        raise WaveformError(f"no event within a period of the edge at {references[late][0]:.6g} s")
    return delays


def phase_event_times(time, clk, ready, done, p1, p2, vdd, cycles):
    """Latest and earliest phase events after each CLK fall, in ns, in the converted and hold cycles.

    The converted cycles are the `cycles` CLK falls after READY rises, and the hold cycles the
    HOLD_CYCLES_SEEN falls before it, when the bias has long started."""
    level = vdd / 2

    ready_edges = rising_crossings(time, ready, level)
    if ready_edges.size == 0:
        raise WaveformError("READY never rises")
    t_ready = ready_edges[0]

    falls = falling_crossings(time, clk, level)
    if falls.size < 2:
        raise WaveformError("CLK does not run")
    period = float(np.median(np.diff(falls)))
    converted = falls[falls > t_ready][:cycles]
    hold = falls[falls < t_ready][-HOLD_CYCLES_SEEN:]
    if converted.size < cycles:
        raise WaveformError(f"{converted.size} CLK falls after READY, {cycles} needed")
    if hold.size < HOLD_CYCLES_SEEN:
        raise WaveformError(f"{hold.size} CLK falls before READY, {HOLD_CYCLES_SEEN} needed")

    done_rises = rising_crossings(time, done, level)
    p1_falls = falling_crossings(time, p1, level)
    p2_rises = rising_crossings(time, p2, level)

    ns = 1e9
    return {
        "decision_latest_ns": ns * delays_after(converted, done_rises, period).max(),
        "p1_end_latest_ns": ns * delays_after(converted, p1_falls, period).max(),
        "p2_start_latest_ns": ns * delays_after(converted, p2_rises, period).max(),
        "hold_p1_end_earliest_ns": ns * delays_after(hold, p1_falls, period).min(),
        "hold_p2_start_latest_ns": ns * delays_after(hold, p2_rises, period).max(),
    }
