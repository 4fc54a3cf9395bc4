import re

import numpy as np

CYCLES = 256
SAMPLE_LEAD = 5e-9

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class WaveformError(ValueError):
    pass


def read_waveform(path):
    """Columns of an ngspice wrdata file (single scale, vector names) keyed by node name."""
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data rows")

    names = [_node_name(field) for field in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: header is not a time column followed by vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def _node_name(field):
    match = re.fullmatch(r"v\((.+)\)", field, flags=re.IGNORECASE)
    return (match.group(1) if match else field).lower()


def read_figure(log_text, name):
    """The value of a `name = X` line, which must appear and agree wherever it appears."""
    pattern = rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$"
    values = set()
    for text in re.findall(pattern, log_text, flags=re.MULTILINE):
        if not re.fullmatch(_NUMBER, text):
            raise WaveformError(f"{name} = {text} is not a number")
        values.add(float(text))
    if not values:
        raise WaveformError(f"no {name} line")
    if len(values) > 1:
        raise WaveformError(f"conflicting {name} values {sorted(values)}")
    return values.pop()


def rising_crossings(time, signal, level):
    """Times where the signal rises through the level, interpolated between samples."""
    below = signal < level
    k = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def sampled_bits(time, dout, ready, clk, vdd, cycles=CYCLES, lead=SAMPLE_LEAD, ready_edge=0):
    """DOUT as bits, taken `lead` before each of the first `cycles` CLK rises after READY rises.

    ready_edge picks which READY rise counts (-1: the last, after a sleep and a second wake)."""
    threshold = vdd / 2

    ready_edges = rising_crossings(time, ready, threshold)
    if ready_edges.size == 0:
        raise WaveformError("READY never rises")
    t_ready = ready_edges[ready_edge]

    clk_edges = rising_crossings(time, clk, threshold)
    clk_edges = clk_edges[clk_edges > t_ready][:cycles]
    if clk_edges.size < cycles:
        raise WaveformError(f"{clk_edges.size} CLK rises after READY, {cycles} needed")

    t_sample = clk_edges - lead
    if t_sample[0] < time[0]:
        raise WaveformError("first sample precedes the waveform")
    return np.interp(t_sample, time, dout) > threshold


def ones_density(bits):
    ones = int(np.count_nonzero(bits))
    return ones, ones / len(bits)


def ideal_density(x):
    return (1 + x) / 2


def density_error_pct(density, x):
    return 100 * abs(density - ideal_density(x))
