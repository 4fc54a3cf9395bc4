"""Extremes of the integrator outputs over the converted cycles of a dc run."""
import numpy as np

from .bitstream import CYCLES, WaveformError, rising_crossings

# the integrator outputs as the dc deck writes them, inside the macro instance xdut
OUTPUTS = ("xdut.o1p", "xdut.o1n", "xdut.o2p", "xdut.o2n")


def converted_window(time, clk, ready, vdd, cycles=CYCLES):
    """Start and end of the `cycles` CLK periods that follow the first READY rise."""
    level = vdd / 2
    ready_edges = rising_crossings(time, ready, level)
    if ready_edges.size == 0:
        raise WaveformError("READY never rises")
    rises = rising_crossings(time, clk, level)
    if rises.size < 2:
        raise WaveformError("CLK does not run")
    period = float(np.median(np.diff(rises)))
    start = ready_edges[0]
    end = start + cycles * period
    if end > time[-1]:
        raise WaveformError(f"the run ends {1e9 * (end - time[-1]):.1f} ns before the last of {cycles} cycles")
    return start, end


def output_extremes(wave, vdd, cycles=CYCLES):
    """Lowest and highest value of each integrator output between READY and `cycles` periods later."""
    missing = [name for name in ("time", "clk", "ready") + OUTPUTS if name not in wave]
    if missing:
        raise WaveformError(f"no column for {', '.join(missing)}")
    time = wave["time"]
    start, end = converted_window(time, wave["clk"], wave["ready"], vdd, cycles)
    inside = (time >= start) & (time <= end)
    return {name: (float(wave[name][inside].min()), float(wave[name][inside].max())) for name in OUTPUTS}
