#!/usr/bin/env python3
"""Integrator output extremes of dc runs, against each output's reset level and VSS.

    wide_dc.py RUN_FOLDER [RUN_FOLDER ...]

Each folder is a dc run of signoff sim, with its dc_wave.txt and run.log. For each output the
lowest and highest value over the 256 converted cycles is printed beside the reset level that
the run measured at the end of the last reset phase; VSS is 0 V, so the lowest value is its
distance from VSS.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rodeo_wake.bitstream import WaveformError, read_figure, read_waveform  # noqa: E402
from rodeo_wake.output_range import OUTPUTS, output_extremes  # noqa: E402


def run_rows(folder):
    log = (folder / "run.log").read_text(errors="replace")
    vdd = read_figure(log, "vdd_v")
    extremes = output_extremes(read_waveform(folder / "dc_wave.txt"), vdd)
    rows = []
    for name in OUTPUTS:
        lowest, highest = extremes[name]
        label = name.split(".")[-1]
        reset = read_figure(log, f"reset_level_{label[1:]}")
        rows.append((folder.name, label, lowest, highest, reset, reset - lowest, vdd))
    return rows


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    print("run output lowest_v highest_v reset_level_v reset_minus_lowest_v vdd_v")
    for argument in argv:
        for row in run_rows(Path(argument)):
            print(f"{row[0]} {row[1]} " + " ".join(f"{value:.4f}" for value in row[2:]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, WaveformError) as error:
        sys.exit(f"wide_dc: {error}")
