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
        post = (run / "post.log").read_text()
        x = bitstream.read_figure(log, "vin_x")
        density = bitstream.read_figure(post, "density")
        points.append((x, density))
    if not points:
        raise FileNotFoundError(f"no dc runs at {corner} in {dc_folder}")
    return sorted(points)


def plot_dc_transfer(dc_folder, path):
    fig, axis = figure()
    for corner, marker in (("tt", "o"), ("ss", "v"), ("ff", "^")):
        points = dc_points(dc_folder, corner)
        x = np.array([p[0] for p in points])
        error = np.array([100 * (p[1] - bitstream.ideal_density(p[0])) for p in points])
        axis.plot(x, error, marker, label=f"transistors, {corner}")
    axis.axhline(2.0, color="red", lw=0.8)
    axis.axhline(-2.0, color="red", lw=0.8)
    axis.set_xlabel("input x (fraction of full-scale peak)")
    axis.set_ylabel("density - (1 + x)/2 (% FS)")
    axis.set_title("DC transfer over 256 cycles after READY")
    axis.legend(fontsize=8)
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


if __name__ == "__main__":
    main()
