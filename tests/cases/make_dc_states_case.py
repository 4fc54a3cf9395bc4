#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from model import agreement  # noqa: E402
from rodeo_wake import bitstream  # noqa: E402

FULL_SCALE = 0.80 - 0.30
BLOCK_RUNS = ("opamp", "settle", "offset")
ECHOED = re.compile(r"^[A-Za-z_]\w* = \S+$", re.M)


def main(run_dir, folder):
    """Sampled states and bits of a dc run folder, with the echoed figures of its log and of the
    block runs that the model's parameters take."""
    run_dir, folder = Path(run_dir), Path(folder)
    log_text = (run_dir / "run.log").read_text()
    vdd = bitstream.read_figure(log_text, "vdd_v")
    wave = bitstream.read_waveform(run_dir / "dc_wave.txt")
    record = agreement.sample(wave, vdd, FULL_SCALE, bitstream.CYCLES)

    folder.mkdir(exist_ok=True)
    with open(folder / "states.txt", "w") as handle:
        handle.write("v1 v2 y\n")
        for row in zip(record.v1, record.v2, record.y):
            handle.write(f"{row[0]:.9g} {row[1]:.9g} {row[2]:+.0f}\n")

    # the run's own figures, then the bit held before the first sampled cycle
    lines = [f"* sampled from the dc run in {run_dir.name} by tests/cases/make_dc_states_case.py"]
    lines += ECHOED.findall(log_text)
    lines.append(f"y_before = {record.y_before:+.0f}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")

    for name in BLOCK_RUNS:
        text = (run_dir / "blocks" / name / "run.log").read_text(errors="replace")
        (folder / "blocks" / name).mkdir(parents=True, exist_ok=True)
        (folder / "blocks" / name / "run.log").write_text("\n".join(ECHOED.findall(text)) + "\n")
    return np.count_nonzero(record.y > 0)


if __name__ == "__main__":
    print(f"ones in the sampled cycles: {main(*sys.argv[1:])}")
