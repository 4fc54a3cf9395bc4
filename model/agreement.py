from dataclasses import dataclass

import numpy as np

from . import loop

CYCLES = 256
DOUT_LEAD = 5e-9
STATE_LEAD = 1e-9

# largest v1 and v2 differences of state_diff for the block-run model on a dc run. The recorded
# runs give up to 0.0023 and 0.022, v2 mostly from the model's reset-level term b2 r1, which the
# transistors' own steps do not show.
STATE_DIFF_LIMIT = (0.003, 0.025)


class AgreementError(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Times where the signal passes the level in one direction, interpolated between samples."""
    above = signal > level if rising else signal < level
    k = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


@dataclass(frozen=True)
class Record:
    """States and bits of cycles -1 to 254, where cycle -1 is the one in which READY rises.

    v1 is taken at the end of each p2, v2 at each CLK fall, where the comparator latches, and y
    from DOUT before the next CLK rise. y_before is the bit held before cycle -1. The cycle
    starts at its CLK rise, and its p2 ends just after the next one."""

    v1: np.ndarray
    v2: np.ndarray
    y: np.ndarray
    y_before: float


def sample(wave, vdd, full_scale_v, cycles=CYCLES):
    """States in units of the reference and bits, cycle by cycle, from a dc run's waveform."""
    for name in ("time", "dout", "ready", "clk", "xdut.o1p", "xdut.o1n", "xdut.o2p", "xdut.o2n",
                 "xdut.p2"):
        if name not in wave:
            raise AgreementError(f"the waveform has no {name}")
    time = wave["time"]
    half = vdd / 2

    ready = crossings(time, wave["ready"], half)
    if ready.size == 0:
        raise AgreementError("READY never rises")
    rises = crossings(time, wave["clk"], half)
    before = rises[rises < ready[0]]
    after = rises[rises > ready[0]][:cycles]
    if before.size < 2 or after.size < cycles:
        raise AgreementError(f"{after.size} CLK rises after READY, {cycles} needed")
    starts = np.concatenate([before[-1:], after])

    falls = crossings(time, wave["clk"], half, rising=False)
    p2_ends = crossings(time, wave["xdut.p2"], half, rising=False)
    t_latch = np.empty(cycles)
    t_p2 = np.empty(cycles)
    for c in range(cycles):
        t_latch[c] = _first_between(falls, starts[c], starts[c + 1], "CLK fall")
        # p2 ends just after the next CLK rise, so it is looked for from the latch on
        t_p2[c] = _first_between(p2_ends, t_latch[c], t_latch[c] + starts[c + 1] - starts[c],
                                 "end of p2") - STATE_LEAD

    def differential(node, at):
        return (np.interp(at, time, wave[f"{node}p"]) - np.interp(at, time, wave[f"{node}n"])) / full_scale_v

    dout = np.interp(starts - DOUT_LEAD, time, wave["dout"]) > half
    y = np.where(dout, 1.0, -1.0)
    return Record(v1=differential("xdut.o1", t_p2), v2=differential("xdut.o2", t_latch),
                  y=y[1:], y_before=float(y[0]))


def _first_between(times, start, end, what):
    found = times[(times > start) & (times < end)]
    if found.size == 0:
        raise AgreementError(f"no {what} in the cycle from {start:.4e} s")
    return found[0]


def threshold(v2, y):
    """Comparator threshold that best separates the bits by v2: the middle of the gap, or of the
    overlap where some decisions contradict it."""
    ones, zeros = v2[y > 0], v2[y < 0]
    if ones.size == 0 or zeros.size == 0:
        raise AgreementError("the bits never change, so the comparator threshold is not seen")
    candidates = np.sort(v2)
    errors = [np.count_nonzero((v2 >= t) != (y > 0)) for t in candidates]
    best = candidates[int(np.argmin(errors))]
    below = v2[v2 < best]
    return (best + below.max()) / 2 if below.size else best


def fit(record, x, reset_level1=0.0):
    """Loop parameters that reproduce the sampled states.

    The first update gives the dac gain and a constant, and the input gain is taken equal to the
    dac gain because Cs1 serves both, so the constant less the input term is the offset. The second
    update gives b2, a2, the Cf term and its own constant. Returns the parameters (noise off) and
    the start state of cycle -1."""
    v1, v2, y = record.v1, record.v2, record.y
    y_two_back = np.concatenate([[record.y_before], y[:-2]])

    step1 = np.diff(v1)
    first = np.column_stack([np.ones(step1.size), -y[:-1]])
    (constant1, a1), *_ = np.linalg.lstsq(first, step1, rcond=None)

    step2 = np.diff(v2)
    second = np.column_stack([np.ones(step2.size), v1[:-1], -y[:-1], -y_two_back])
    (constant2, b2, a2, cf_term), *_ = np.linalg.lstsq(second, step2, rcond=None)
    if a1 <= 0 or a2 <= 0:
        raise AgreementError(f"fitted dac gains {a1:.4g} and {a2:.4g} are not positive")

    # the Cf term carries +cf x and the reset level -b2 VR, so each constant keeps the rest
    parameters = loop.Parameters(
        a1=a1, b1=a1, a2=a2, b2=b2, cf_term=cf_term, reset_level1=reset_level1,
        offset1=constant1 - a1 * x,
        offset2=constant2 - cf_term * x + b2 * reset_level1,
        comparator_offset=threshold(v2, y),
    )
    start = loop.State(v1=float(v1[0]), v2=float(v2[0]), y=record.y_before)
    return parameters, start


def state_diff(parameters, record, x):
    """Largest difference of v1 and of v2, in units of the reference, between each sampled state
    and the loop stepped once from the state sampled a cycle before, with the run's own bits.

    Every step starts from the run's own state, so a constant error is seen once and does not
    build up over the record as it would in a free run of the loop."""
    v1, v2, y = (np.asarray(values, dtype=float) for values in (record.v1, record.v2, record.y))
    if v1.ndim != 1 or v1.shape != v2.shape or v1.shape != y.shape:
        raise AgreementError(f"states and bits of unequal lengths {v1.shape}, {v2.shape}, {y.shape}")
    if v1.size < 2:
        raise AgreementError("a state difference needs two sampled cycles or more")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2)) and np.isfinite(x)):
        raise AgreementError("a sampled state or the input is not a number")
    if not np.all(np.abs(y) == 1) or abs(record.y_before) != 1:
        raise AgreementError("a bit is not +1 or -1")

    y_last = np.concatenate([[record.y_before], y[:-2]])
    v1_next, v2_next = loop.step(parameters, x, v1[:-1], v2[:-1], y[:-1], y_last)
    return float(np.max(np.abs(v1_next - v1[1:]))), float(np.max(np.abs(v2_next - v2[1:])))
