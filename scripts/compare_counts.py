#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rodeo_wake import bitstream  # noqa: E402


def ones(run_dir, ready_edge):
    run_dir = Path(run_dir)
    vdd = bitstream.read_figure((run_dir / "run.log").read_text(), "vdd_v")
    wave = bitstream.read_waveform(run_dir / "dc_wave.txt")
    bits = bitstream.sampled_bits(wave["time"], wave["dout"], wave["ready"], wave["clk"], vdd,
                                  ready_edge=ready_edge)
    return bitstream.ones_density(bits)[0]


def main(power_up, after_sleep):
    first, second = ones(power_up, 0), ones(after_sleep, -1)
    print(f"ones from power-up = {first}")
    print(f"ones after sleep = {second}")
    if abs(first - second) > 1:
        print("start state: the counts differ by more than one count", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: compare_counts.py POWER_UP_RUN AFTER_SLEEP_RUN")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError) as error:
        sys.exit(f"compare_counts: {error}")
