from dataclasses import dataclass, replace

import numpy as np

from model import loop

RATIOS = {0: 32, 1: 64, 2: 128, 3: 128}
RESET_RATE = 2
STAGES = 3
MAX_RATIO = 128
PCM_BITS = 24
SCALE_BITS = 22
FIRST_WORD = 3

# The integrators take the bit as 0 or 1, so a word of the combs lies in [0, R^3] and fits the
# register without folding its two ends together. The +-1 word is then 2 c - R^3.
WIDTH = 1 + STAGES * (MAX_RATIO.bit_length() - 1)
MODULUS = 1 << WIDTH


def ratio(rate):
    if rate not in RATIOS:
        raise ValueError(f"rate {rate!r} is not 0, 1, 2 or 3")
    return RATIOS[rate]


def effective_rate(rate):
    return 2 if ratio(rate) == 128 else rate


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bit must be 0 or 1")
    return bits.astype(np.int64)


def pcm_word(comb, rate):
    """The comb's word on the x * 2^22 scale, as a signed 24-bit value."""
    shift = SCALE_BITS + 1 - STAGES * (ratio(rate).bit_length() - 1)
    word = ((int(comb) << shift) - (1 << SCALE_BITS)) % (1 << PCM_BITS)
    return word - (1 << PCM_BITS) if word >= 1 << (PCM_BITS - 1) else word


def hogenauer(bits, rate):
    """Comb outputs of words 1, 2, ... of a bitstream that starts with the filter cleared.

    Word k is taken after bit k R, and every sum wraps at the register width."""
    bits = check_bits(bits)
    r = ratio(rate)
    integrators = [0] * STAGES
    delays = [0] * STAGES
    words = []
    for n, bit in enumerate(bits, start=1):
        carry = int(bit)
        for stage in range(STAGES):
            integrators[stage] = (integrators[stage] + carry) % MODULUS
            carry = integrators[stage]
        if n % r:
            continue
        value = integrators[-1]
        for stage in range(STAGES):
            value, delays[stage] = (value - delays[stage]) % MODULUS, value
        words.append(value)
    return np.array(words, dtype=np.int64)


def decimate(bits, rate):
    """PCM words 1, 2, ... on the x * 2^22 scale; words before FIRST_WORD are not delivered."""
    return np.array([pcm_word(c, rate) for c in hogenauer(bits, rate)], dtype=np.int64)


def boxcar_words(bits, rate):
    """The +-1 bitstream convolved with three boxcars of length R, taken after every bit k R."""
    bits = check_bits(bits)
    r = ratio(rate)
    kernel = np.ones(r, dtype=np.int64)
    response = np.convolve(np.convolve(kernel, kernel), kernel)
    filtered = np.convolve(2 * bits - 1, response)[:len(bits)]
    return filtered[r - 1::r] << (SCALE_BITS - STAGES * (r.bit_length() - 1))


def response_db(frequency, rate, fs=loop.FS):
    """Gain of the filter at a frequency against its gain at dc, from its impulse response."""
    r = ratio(rate)
    kernel = np.ones(r)
    response = np.convolve(np.convolve(kernel, kernel), kernel)
    n = np.arange(len(response))
    gain = np.abs(np.sum(response * np.exp(-2j * np.pi * frequency / fs * n)))
    return 20 * np.log10(gain / response.sum())


def alias_rejection_db(rate, band=loop.BAND, fs=loop.FS, points=401):
    """Least attenuation over the first band that folds onto the passband at the word rate."""
    output_rate = fs / ratio(rate)
    frequencies = np.linspace(output_rate - band, output_rate + band, points)
    return -max(response_db(f, rate, fs) for f in frequencies)


@dataclass(frozen=True)
class State:
    integrators: tuple = (0, 0, 0)
    delays: tuple = (0, 0, 0)
    phase: int = 0
    words: int = 0
    dirty: bool = False
    rate: int = RESET_RATE
    pcm: int = 0
    valid: int = 0


def step(state, ready, rate, dout):
    """The state after one CLK rise that takes READY, the rate and DOUT.

    The filter's clock runs while READY is high and for one rise after it falls, which clears
    the filter. A rise that finds the filter clear or the rate changed starts a new run."""
    if ready not in (0, 1):
        raise ValueError(f"READY {ready!r} is not 0 or 1")
    if dout not in (0, 1):
        raise ValueError(f"DOUT {dout!r} is not 0 or 1")
    rate = effective_rate(rate)

    if not ready:
        if not state.dirty:
            return state
        return replace(State(), rate=rate, pcm=state.pcm)

    fresh = not state.dirty or rate != state.rate
    base = replace(State(), pcm=state.pcm) if fresh else state

    integrators = []
    carry = dout
    for value in base.integrators:
        carry = (value + carry) % MODULUS
        integrators.append(carry)

    if base.phase != ratio(rate) - 1:
        return replace(base, integrators=tuple(integrators), phase=base.phase + 1,
                       dirty=True, rate=rate, valid=0)

    value = integrators[-1]
    delays = []
    for delay in base.delays:
        value, stored = (value - delay) % MODULUS, value
        delays.append(stored)
    words = min(base.words + 1, FIRST_WORD)
    deliver = words == FIRST_WORD
    return replace(base, integrators=tuple(integrators), delays=tuple(delays), phase=0,
                   words=words, dirty=True, rate=rate,
                   pcm=pcm_word(value, rate) if deliver else base.pcm, valid=int(deliver))


def simulate(rows):
    """Outputs (valid, pcm) after each CLK rise of rows of (rst_n, ready, rate, dout).

    rst_n is its level at the rise, and a low one holds every register at its reset value."""
    state = State()
    outputs = []
    for rst_n, ready, rate, dout in rows:
        if rst_n not in (0, 1):
            raise ValueError(f"rst_n {rst_n!r} is not 0 or 1")
        state = State() if not rst_n else step(state, ready, rate, dout)
        outputs.append((state.valid, state.pcm))
    return outputs


def sine_bits(samples, amplitude_dbfs=-6.0, cycles_in_record=None, parameters=loop.Parameters()):
    """Bits as 0 and 1 of the loop model on a coherent sine, noise off.

    cycles_in_record sets the sine's bin in the record of `samples` (default: a prime near a
    quarter of the band)."""
    if cycles_in_record is None:
        _, cycles_in_record = loop.sine_record(samples, amplitude_dbfs)
    amplitude = 10 ** (amplitude_dbfs / 20)
    x = amplitude * np.sin(2 * np.pi * cycles_in_record * np.arange(samples) / samples)
    bits, _ = loop.run(parameters, x, samples)
    return (bits > 0).astype(np.int64), cycles_in_record


def sndr_figures(rate, samples=1 << 16, parameters=loop.Parameters()):
    """SNDR of the -6 dBFS sine at the decimated output, and of its bitstream through an ideal
    20 kHz filter, in dB.

    The loop runs over one record and three more words of the periodic sine, so that the words
    from FIRST_WORD on span exactly one record."""
    r = ratio(rate)
    _, signal_bin = loop.sine_record(samples)
    amplitude = 10 ** (-6.0 / 20)
    total = samples + FIRST_WORD * r
    x = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(total) / samples)
    bits, _ = loop.run(parameters, x, total)
    bits = (bits > 0).astype(np.int64)

    words = decimate(bits, rate)[FIRST_WORD - 1:FIRST_WORD - 1 + samples // r] / 2.0 ** SCALE_BITS
    decimated = loop.sndr_db(words, signal_bin, osr=loop.OSR // r)
    start = (FIRST_WORD - 1) * r
    ideal = loop.sndr_db(2.0 * bits[start:start + samples] - 1, signal_bin)
    return decimated, ideal
