from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23

FS = 5.12e6
OSR = 128
BAND = FS / (2 * OSR)


@dataclass(frozen=True)
class Parameters:
    """Loop of the architecture's difference equations, states in units of the 0.5 V reference.

    The coefficients are those of the capacitor ratios, and every other field is a
    departure measured by a block run (zero or infinite where it is ideal)."""

    a1: float = 0.25
    b1: float = 0.25
    a2: float = 0.5
    b2: float = 0.5

    # first integrator: Rin divider, opamp gain, load on the summing node, settling
    divider: float = 0.0
    gain1: float = np.inf
    c_sum1_ratio: float = 0.0
    settling1: float = 0.0
    beta1: float = 1.0

    # second integrator
    gain2: float = np.inf
    c_sum2_ratio: float = 0.0

    # Cs1 charge on the first floating capacitor, as a coefficient of (x - y) in the v2 update
    cf_term: float = 0.0

    # differential reset level of the first integrator, in units of the reference
    reset_level1: float = 0.0

    # offsets in each update and at the comparator, in units of the reference
    offset1: float = 0.0
    offset2: float = 0.0
    comparator_offset: float = 0.0

    # rms noise added to each update per cycle, in units of the reference
    noise1: float = 0.0
    noise2: float = 0.0

    def first_stage(self):
        """Pole and gain of the v1 update: finite gain, then the charge left behind by settling."""
        pole, gain = integrator_pole_gain(self.gain1, self.c_sum1_ratio)
        lost = self.settling1 * (1 - self.beta1)
        return pole * (1 - lost), gain * (1 - lost) * (1 - self.divider)

    def second_stage(self):
        return integrator_pole_gain(self.gain2, self.c_sum2_ratio)


def integrator_pole_gain(gain, c_sum_ratio):
    """Pole and gain of a switched-capacitor integrator whose opamp has a finite dc gain.

    c_sum_ratio is the capacitance on the summing node other than Ci, over Ci."""
    if np.isinf(gain):
        return 1.0, 1.0
    pole = 1 / (1 + c_sum_ratio / gain)
    return pole, pole / (1 + 1 / gain)


@dataclass(frozen=True)
class State:
    v1: float = 0.0
    v2: float = 0.0
    y: float = 1.0


def decide(v2, threshold):
    return 1.0 if v2 >= threshold else -1.0


def run(parameters, x, cycles, start=State(), seed=None):
    """The loop over `cycles` steps for the input sequence x (a number or one value per cycle).

    y is taken from v2 before either update. start.y is the bit of the step before the first,
    which the Cf term needs. Noise is added only when a seed is given. Returns the bits as
    +1 and -1 and the states (v1, v2) at each step before its update."""
    p = parameters
    x = np.broadcast_to(np.asarray(x, dtype=float), (cycles,))
    pole1, gain1 = p.first_stage()
    pole2, gain2 = p.second_stage()

    if seed is None:
        n1 = n2 = np.zeros(cycles)
    else:
        rng = np.random.default_rng(seed)
        n1 = p.noise1 * rng.standard_normal(cycles)
        n2 = p.noise2 * rng.standard_normal(cycles)

    bits = np.empty(cycles)
    states = np.empty((cycles, 2))
    v1, v2, y_last = start.v1, start.v2, start.y
    for n in range(cycles):
        states[n] = v1, v2
        y = decide(v2, p.comparator_offset)
        bits[n] = y
        v1, v2 = _update(p, (pole1, gain1), (pole2, gain2), v1, v2, x[n], y, y_last, n1[n], n2[n])
        y_last = y
    return bits, states


def _update(p, first, second, v1, v2, x, y, y_last, n1=0.0, n2=0.0):
    """Both states one cycle on, with the bit y fed back and y_last the bit before it."""
    pole1, gain1 = first
    pole2, gain2 = second
    v2_next = (pole2 * v2 + gain2 * (p.b2 * v1 - p.a2 * y)
               + p.cf_term * (x - y_last) - p.b2 * p.reset_level1 + p.offset2 + n2)
    v1_next = pole1 * v1 + gain1 * (p.b1 * x - p.a1 * y) + p.offset1 + n1
    return v1_next, v2_next


def step(parameters, x, v1, v2, y, y_last):
    """States one cycle on from (v1, v2), each a number or an array, with the bits y and y_last
    given rather than decided."""
    return _update(parameters, parameters.first_stage(), parameters.second_stage(), v1, v2, x, y, y_last)


def ideal(parameters):
    """The loop of the same capacitor ratios with every departure off."""
    p = parameters
    return Parameters(a1=p.a1, b1=p.b1, a2=p.a2, b2=p.b2)


def ready_state(parameters, x, held_bit=-1.0):
    """State of the cycle in which READY rises, noise off.

    Under hold both integrators sit at their reset levels (v1 at r1, v2 at zero) and the latch
    holds its bit. Hold ends at the start of that cycle, whose updates still take the held bit,
    so its decision is the first bit counted."""
    p = parameters
    v1, v2 = _update(p, p.first_stage(), p.second_stage(), p.reset_level1, 0.0, x, held_bit, held_bit)
    return State(v1=v1, v2=v2, y=held_bit)


def run_from_ready(parameters, x, cycles, held_bit=-1.0):
    """Bits and states of a dc input from READY on, noise off: the model of a dc run."""
    return run(with_noise_off(parameters), x, cycles, ready_state(parameters, x, held_bit))


def run_dc(parameters, x, cycles, start=State()):
    """Bits and states for a dc input x (fraction of the full-scale peak), noise off."""
    return run(parameters, x, cycles, start)


def ones_density(bits):
    return float(np.count_nonzero(bits > 0)) / len(bits)


def sine_record(samples=1 << 16, amplitude_dbfs=-6.0, band_bin_fraction=0.26):
    """Coherent sine at a prime bin near a quarter of the band."""
    bin_ = _prime_below(int(band_bin_fraction * samples / (2 * OSR)))
    amplitude = 10 ** (amplitude_dbfs / 20)
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * bin_ * n / samples), bin_


def _prime_below(n):
    for k in range(n, 2, -1):
        if all(k % d for d in range(2, int(k ** 0.5) + 1)):
            return k
    raise ValueError(f"no prime below {n}")


def sndr_db(bits, signal_bin, osr=OSR, signal_width=3):
    """In-band SNDR of a bitstream holding a coherent sine, with a Hann window."""
    samples = len(bits)
    window = np.hanning(samples)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    band = samples // (2 * osr)
    signal = np.arange(signal_bin - signal_width, signal_bin + signal_width + 1)
    if signal[0] <= 2 or signal[-1] >= band:
        raise ValueError(f"signal bin {signal_bin} too close to dc or the band edge")
    in_band = np.zeros(len(spectrum), dtype=bool)
    in_band[3:band + 1] = True
    in_band[signal] = False
    return 10 * np.log10(spectrum[signal].sum() / spectrum[in_band].sum())


def sine_sndr(parameters, samples=1 << 16, seed=1):
    """SNDR in the 20 kHz band of a -6 dBFS sine over `samples` cycles, noise on."""
    if samples < 1 << 16:
        raise ValueError("the sine runs over 2^16 samples or more")
    x, signal_bin = sine_record(samples)
    bits, _ = run(parameters, x, samples, seed=seed)
    return sndr_db(bits, signal_bin)


def sine_figures(parameters, full_scale_v, samples=1 << 16, seed=1):
    """SNDR in dB of the -6 dBFS sine, and the in-band input-referred noise in uV rms."""
    return sine_sndr(parameters, samples, seed), input_noise_uvrms(parameters, full_scale_v)


def input_noise_uvrms(parameters, full_scale_v):
    """In-band input-referred noise of the first update's sources, in uV rms.

    noise1 is white per cycle, so 1/OSR of it falls in band. The second update's noise is
    shaped by the first integrator and is left to the SNDR."""
    gain = parameters.first_stage()[1] * parameters.b1
    per_cycle = parameters.noise1 / gain * full_scale_v
    return per_cycle / np.sqrt(OSR) * 1e6


def with_noise_off(parameters):
    return replace(parameters, noise1=0.0, noise2=0.0)
