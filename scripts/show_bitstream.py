#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import decimator  # noqa: E402
from rodeo_wake import bitstream  # noqa: E402

DEMO_RATE = 0
WORDS_PER_LINE = 8


def bit_lines(bits):
    text = "".join("1" if bit else "0" for bit in bits)
    return [text[start:start + 64] for start in range(0, len(text), 64)]


def density_line(bits, x):
    ones, density = bitstream.ones_density(bits)
    return (f"input {x:+.3f} of full scale: {ones} ones in {len(bits)}, density {density:.4f}, "
            f"ideal {bitstream.ideal_density(x):.4f}, error {bitstream.density_error_pct(density, x):.2f} % FS")


def pcm_lines(bits, x, rate=DEMO_RATE):
    """The words that the decimator makes of the bitstream, from word 3 on, and their mean."""
    r = decimator.ratio(rate)
    words = decimator.decimate(np.asarray(bits, dtype=np.int64), rate)[decimator.FIRST_WORD - 1:]
    if len(words) == 0:
        raise ValueError(f"{len(bits)} bits make no delivered word at R = {r}")
    lines = [" ".join(f"{word:+8d}" for word in words[start:start + WORDS_PER_LINE])
             for start in range(0, len(words), WORDS_PER_LINE)]
    mean = float(np.mean(words))
    ideal = x * 2 ** decimator.SCALE_BITS
    error = 100 * abs(mean / 2 ** decimator.SCALE_BITS - x) / 2
    lines.append(f"decimator at R = {r}: {len(words)} words from word {decimator.FIRST_WORD}, "
                 f"mean {mean:+.0f}, ideal {ideal:+.0f} (x * 2^22), error {error:.2f} % FS")
    return lines


def main(run_dir):
    run_dir = Path(run_dir)
    log_text = (run_dir / "run.log").read_text()
    x = bitstream.read_figure(log_text, "vin_x")
    vdd = bitstream.read_figure(log_text, "vdd_v")
    wave = bitstream.read_waveform(run_dir / "dc_wave.txt")
    bits = bitstream.sampled_bits(wave["time"], wave["dout"], wave["ready"], wave["clk"], vdd)

    for line in bit_lines(bits) + [density_line(bits, x)] + pcm_lines(bits, x):
        print(line)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: show_bitstream.py RUN_DIR")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"show_bitstream: {error}")
