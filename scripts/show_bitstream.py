#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rodeo_wake import bitstream  # noqa: E402


def main(run_dir):
    run_dir = Path(run_dir)
    log_text = (run_dir / "run.log").read_text()
    x = bitstream.read_figure(log_text, "vin_x")
    vdd = bitstream.read_figure(log_text, "vdd_v")
    wave = bitstream.read_waveform(run_dir / "dc_wave.txt")
    bits = bitstream.sampled_bits(wave["time"], wave["dout"], wave["ready"], wave["clk"], vdd)
    ones, density = bitstream.ones_density(bits)

    text = "".join("1" if bit else "0" for bit in bits)
    for start in range(0, len(text), 64):
        print(text[start:start + 64])
    print(f"input {x:+.3f} of full scale: {ones} ones in {len(bits)}, density {density:.4f}, "
          f"ideal {bitstream.ideal_density(x):.4f}, error {bitstream.density_error_pct(density, x):.2f} % FS")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: show_bitstream.py RUN_DIR")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"show_bitstream: {error}")
