#!/usr/bin/env python3
"""Plots of the datasheet, from the run folders of a sign-off run (make test)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from rodeo_wake import bitstream  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 100


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_settle(run_folder, path):
    fig, axis = figure()
    wave = bitstream.read_waveform(run_folder / "settle_wave_1.txt")
    time = wave["time"] * 1e6
    last_cycles = time > time[-1] - 0.45
    axis.plot(time[last_cycles], wave["o1p"][last_cycles], label="outp")
    axis.plot(time[last_cycles], wave["o1n"][last_cycles], label="outn")
    axis.plot(time[last_cycles], 0.1 * wave["p2"][last_cycles], color="grey", lw=0.8, label="p2 / 10")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("first integrator, extracted, tt: outputs over the last two p2")
    axis.legend(loc="center right", fontsize=8)
    save(fig, path)


def plot_wake(run_folder, path):
    fig, axis = figure()
    wave = bitstream.read_waveform(run_folder / "wake.txt")
    time = wave["time"] * 1e6
    for name, label in (("o1p", "first integrator outp"), ("o2p", "second integrator outp")):
        axis.plot(time, wave[name], lw=0.5, label=label)
    axis.plot(time, wave["en"], color="black", lw=1.0, label="EN")
    axis.plot(time, wave["ready"], color="grey", lw=1.0, ls="--", label="READY")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("wake from empty floating capacitors, tt")
    axis.legend(loc="lower right", fontsize=7, ncol=2)
    save(fig, path)


def dc_points(dc_folder, corner):
    points = []
    for run in sorted(dc_folder.glob(f"{corner}_vin_dc_*")):
        if "_sample_" in run.name:
            continue
        log = (run / "run.log").read_text()
        post = (run / "command.log").read_text()
        x = bitstream.read_figure(log, "vin_x")
        density = bitstream.read_figure(post, "density")
        model = bitstream.read_figure(post, "model_density")
        points.append((x, density, model))
    if not points:
        raise FileNotFoundError(f"no dc runs at {corner} in {dc_folder}")
    return sorted(points)


def plot_dc_transfer(dc_folder, path):
    fig, axis = figure()
    for corner, marker in (("tt", "o"), ("ss", "v"), ("ff", "^")):
        points = dc_points(dc_folder, corner)
        x = np.array([p[0] for p in points])
        error = np.array([100 * (p[1] - bitstream.ideal_density(p[0])) for p in points])
        model = np.array([100 * (p[2] - bitstream.ideal_density(p[0])) for p in points])
        line, = axis.plot(x, error, marker, label=f"transistors, {corner}")
        axis.plot(x, model, marker, mfc="none", ms=11, color=line.get_color(), label=f"model, {corner}")
    axis.axhline(2.0, color="red", lw=0.8)
    axis.axhline(-2.0, color="red", lw=0.8)
    axis.set_xlabel("input x (fraction of full-scale peak)")
    axis.set_ylabel("density - (1 + x)/2 (% FS)")
    axis.set_title("DC transfer over 256 cycles after READY, transistors and model")
    axis.legend(fontsize=7, ncol=2)
    save(fig, path)


def model_run(folder):
    """Loop parameters and the printed SNDR of one corner's model bench run."""
    log = (folder / "command.log").read_text()
    values = {}
    for name in loop.Parameters.__dataclass_fields__:
        values[name] = bitstream.read_figure(log, f"model_{name}")
    return loop.Parameters(**values), bitstream.read_figure(log, "sndr_db")


def plot_spectrum(model_folder, path):
    runs = {corner: model_run(model_folder / corner) for corner in ("tt", "ss", "ff")}
    corner = min(runs, key=lambda name: runs[name][1])
    parameters, printed = runs[corner]
    x, signal_bin = loop.sine_record()
    bits, _ = loop.run(parameters, x, len(x), seed=1)
    sndr = loop.sndr_db(bits, signal_bin)
    if abs(sndr - printed) > 0.2:
        raise ValueError(f"model at {corner}: {sndr:.2f} dB against {printed:.2f} dB printed by its run")

    window = np.hanning(len(bits))
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    spectrum /= spectrum.max()
    frequency = np.arange(len(spectrum)) * loop.FS / len(bits)
    fig, axis = figure()
    axis.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] + 1e-30), lw=0.5)
    axis.axvline(loop.BAND, color="red", lw=0.8)
    axis.set_xlim(frequency[1], loop.FS / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB, sine peak at 0")
    axis.set_title(f"model at {corner}, -6 dBFS, 2^16 cycles: SNDR {sndr:.1f} dB in 20 kHz")
    save(fig, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder of the sign-off run's results")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    modulator = args.runs / "modulator" / "spec"
    integrator = args.runs / "integrator1" / "spec"
    plot_settle(integrator / "settle" / "tt", args.out / "settle.png")
    plot_wake(modulator / "wake" / "tt" / "case1", args.out / "wake.png")
    plot_dc_transfer(modulator / "dc", args.out / "dc_transfer.png")
    plot_spectrum(modulator / "model", args.out / "spectrum.png")


if __name__ == "__main__":
    main()
