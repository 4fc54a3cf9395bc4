import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import loop

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# unit of cap_cmim that the opamp run measures
UNIT_SIDE = 25.8e-6


class BlockRunError(ValueError):
    pass


def figures(text, name):
    """Every value printed as `name = X`, in order. None printed, or one not a number, fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, flags=re.MULTILINE)
    if not found:
        raise BlockRunError(f"no {name} line")
    values = []
    for value in found:
        if not re.fullmatch(_NUMBER, value):
            raise BlockRunError(f"{name} = {value} is not a number")
        values.append(float(value))
    return values


def figure(text, name):
    values = set(figures(text, name))
    if len(values) > 1:
        raise BlockRunError(f"conflicting {name} values {sorted(values)}")
    return values.pop()


def read_table(path, columns):
    """Columns of an ngspice wrdata file (single scale, vector names), checked by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != list(columns):
        raise BlockRunError(f"{path}: header is not {' '.join(columns)}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise BlockRunError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path}: garbled table")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BlockRunError(f"{path}: {columns[0]} does not increase")
    return data


def read_spectrum(path):
    """Frequency and input-referred density (V/rtHz) of an ngspice noise wrdata file."""
    data = read_table(path, ("frequency", "inoise_spectrum"))
    if np.any(data[:, 1] < 0):
        raise BlockRunError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1]


def read_gains(path):
    """Frequency and the complex open-loop gain (out over in) of each opamp half."""
    data = read_table(path, ("frequency", "a1_real", "a1_imag", "a2_real", "a2_imag"))
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def _size(text):
    match = re.fullmatch(rf"({_NUMBER})([fpnum]?)", text)
    if not match:
        raise BlockRunError(f"size {text} is not a number")
    return float(match.group(1)) * _SCALE[match.group(2)]


def _instances(path):
    """Instance name to (model, {parameter: value}) of a subcircuit file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields[1:] if "=" not in field][-1]
        found[fields[0].lower()] = (model, parameters)
    return found


def _cap_area(instances, name):
    try:
        model, parameters = instances[name]
    except KeyError:
        raise BlockRunError(f"no capacitor {name}") from None
    if model != "cap_cmim":
        raise BlockRunError(f"{name} is a {model}, not a cap_cmim")
    return _size(parameters["w"]) * _size(parameters["l"])


def _reset_network_areas(instances, name):
    model, parameters = instances[name]
    if model != "reset_network":
        raise BlockRunError(f"{name} is a {model}, not a reset_network")
    return _size(parameters["wf"]) ** 2, _size(parameters["wc"]) ** 2


@dataclass(frozen=True)
class Capacitors:
    cs1: float
    ci1: float
    cf1: float
    ccm1: float
    cs2: float
    ci2: float
    cdac2: float
    cdc2: float
    cf2: float
    ccm2: float

    @property
    def c_sum1(self):
        """Summing-node capacitance of the first integrator besides Ci1."""
        return self.cs1 + 2 * self.ccm1

    @property
    def c_sum2(self):
        return self.cs2 + self.cdac2 + self.cdc2 + 2 * self.ccm2

    @property
    def beta1(self):
        return self.ci1 / (self.ci1 + self.c_sum1)


def capacitors(circuits, unit_f):
    """Loop capacitors of both integrators, from the sizes in their netlists and the unit's value.

    ccm is one common-mode capacitor; each summing node carries two."""
    density = unit_f / UNIT_SIDE ** 2
    first = _instances(Path(circuits) / "integrator1.spice")
    second = _instances(Path(circuits) / "integrator2.spice")
    cf1, ccm1 = _reset_network_areas(first, "xrn")
    cf2, ccm2 = _reset_network_areas(second, "xrn")
    areas = dict(cs1=_cap_area(first, "xcsp"), ci1=_cap_area(first, "xcip"), cf1=cf1, ccm1=ccm1,
                 cs2=_cap_area(second, "xcsp"), ci2=_cap_area(second, "xcip"),
                 cdac2=_cap_area(second, "xcdp"), cdc2=_cap_area(second, "xcdcp"), cf2=cf2, ccm2=ccm2)
    return Capacitors(**{name: area * density for name, area in areas.items()})


def sampled_noise_variance(frequency, density, gain, beta_integrating, beta_reset,
                           weight_integrating, weight_reset, fs=loop.FS):
    """Variance that an opamp's input noise leaves on the state each cycle.

    The summing node follows the noise through the closed loop, A beta / (1 + A beta), with the
    opamp's own gain. It is sampled at the end of the reset phase with one weight and half a period
    later, at the end of the integrating phase, with another, so that low-frequency noise cancels
    between the two samples."""
    loop_integrating = -gain * beta_integrating
    loop_reset = -gain * beta_reset
    h_integrating = loop_integrating / (1 + loop_integrating)
    h_reset = loop_reset / (1 + loop_reset)
    delay = np.exp(-1j * np.pi * frequency / fs)
    transfer = np.abs(weight_integrating * h_integrating - weight_reset * h_reset * delay) ** 2
    return float(np.trapezoid(density ** 2 * transfer, frequency))


def _on_grid(frequency, table_frequency, response):
    if frequency[0] < table_frequency[0] or frequency[-1] > table_frequency[-1]:
        raise BlockRunError("the noise spectrum reaches past the gain table")
    log_f = np.log(frequency)
    log_table = np.log(table_frequency)
    return np.interp(log_f, log_table, response.real) + 1j * np.interp(log_f, log_table, response.imag)


def parameters(opamp_log, gain_table, noise_a1, noise_a2, settle_log, offset_log, circuits,
               temperature_c, full_scale_v):
    """Loop parameters from the text of each block run's log and the noise spectra.

    Without the spectra (noise_a1 and noise_a2 None) the noise is left off."""
    unit_f = figure(opamp_log, "cap_unit_f")
    if not 0.5e-12 < unit_f < 2e-12:
        raise BlockRunError(f"cap_unit_f = {unit_f} is not near 1 pF")
    caps = capacitors(circuits, unit_f)

    # coefficients from the capacitor ratios
    a1 = b1 = caps.cs1 / caps.ci1
    b2 = caps.cs2 / caps.ci2
    a2 = 2 * caps.cdac2 / caps.ci2

    gain1 = 10 ** (min(figures(opamp_log, "a1_gain_db")) / 20)
    gain2 = 10 ** (min(figures(opamp_log, "a2_gain_db")) / 20)

    reset_p = figure(settle_log, "reset_level_p")
    reset_n = figure(settle_log, "reset_level_n")
    # an overshoot is counted as a loss of the same size
    settling = abs(figure(settle_log, "settling_error"))
    divider = figure(settle_log, "rin_divider")
    if not 0 <= divider < 0.5:
        raise BlockRunError(f"rin_divider = {divider} is out of range")

    if figure(offset_log, "search_complete") != 1:
        raise BlockRunError("the comparator offset search did not close")
    offset = figure(offset_log, "offset_mv") * 1e-3 / full_scale_v

    quiet = loop.Parameters(
        a1=a1, b1=b1, a2=a2, b2=b2,
        divider=divider, gain1=gain1, c_sum1_ratio=caps.c_sum1 / caps.ci1, settling1=settling,
        beta1=caps.beta1, gain2=gain2, c_sum2_ratio=caps.c_sum2 / caps.ci2,
        cf_term=b2 * caps.cs1 / caps.cf1,
        reset_level1=(reset_p - reset_n) / full_scale_v,
        comparator_offset=offset,
    )
    if noise_a1 is None and noise_a2 is None:
        return quiet
    if noise_a1 is None or noise_a2 is None:
        raise BlockRunError("one noise spectrum without the other")
    noise1, noise2 = _noise(caps, gain_table, noise_a1, noise_a2, temperature_c, full_scale_v)
    return replace(quiet, noise1=quiet.first_stage()[1] * b1 * noise1, noise2=noise2)


def _noise(caps, gain_table, noise_a1, noise_a2, temperature_c, full_scale_v):
    """Per-cycle rms noise at the first integrator's input and at the second's output, in units
    of the reference."""
    kt = loop.BOLTZMANN * (temperature_c + 273.15)
    gain_frequency, response1, response2 = read_gains(gain_table)
    b2 = caps.cs2 / caps.ci2
    c_sum1, c_sum2 = caps.c_sum1, caps.c_sum2
    beta1 = caps.beta1
    beta1_reset = caps.cf1 / (caps.cf1 + caps.cs1)
    beta2 = caps.ci2 / (caps.ci2 + c_sum2)
    beta2_reset = caps.cf2 / (caps.cf2 + caps.cs2 + caps.cdac2 + caps.cdc2)

    # per cycle and per side, referred to the input in volts
    frequency, density = read_spectrum(noise_a1)
    response = _on_grid(frequency, gain_frequency, response1)
    opamp1 = sampled_noise_variance(frequency, density, response, beta1, beta1_reset,
                                    c_sum1 / caps.cs1, 1.0)
    sampled1 = 2 * kt / caps.cs1 + 2 * kt * caps.ccm1 / caps.cs1 ** 2
    input_variance = 2 * (opamp1 + sampled1) / full_scale_v ** 2

    # per cycle and per side, at the second integrator's output in volts
    frequency, density = read_spectrum(noise_a2)
    response = _on_grid(frequency, gain_frequency, response2)
    opamp2 = sampled_noise_variance(frequency, density, response, beta2, beta2_reset,
                                    c_sum2 / caps.ci2, (caps.cs2 + caps.cdac2 + caps.cdc2) / caps.ci2)
    charges2 = kt * (caps.cs2 + 2 * caps.cdac2 + 2 * caps.cdc2 + 2 * caps.ccm2) / caps.ci2 ** 2
    reset_level1_noise = kt / caps.cf1 * b2 ** 2
    output_variance2 = 2 * (opamp2 + charges2 + reset_level1_noise) / full_scale_v ** 2
    return np.sqrt(input_variance), np.sqrt(output_variance2)
