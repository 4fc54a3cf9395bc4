#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rodeo_wake import bitstream, wake  # noqa: E402

CURRENTS = ("i_a1", "i_a2", "i_cmp", "i_ph")
CASES = ("wake_case1.txt", "wake_case2.txt")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise bitstream.WaveformError("SIGNOFF_DIR is not set")
    run_dir = Path(run_dir)
    vdd = bitstream.read_figure((run_dir / "run.log").read_text(), "vdd_v")

    times = []
    for case in CASES:
        wave = bitstream.read_waveform(run_dir / case)
        times.append(wake.wake_time(wave, vdd, CURRENTS))
        print(f"wake_case_us = {times[-1] * 1e6:.4f}")
    print(f"wake_us = {max(times) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
