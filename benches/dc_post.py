#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rodeo_wake import bitstream  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise bitstream.WaveformError("SIGNOFF_DIR is not set")
    run_dir = Path(run_dir)

    log_text = (run_dir / "run.log").read_text()
    x = bitstream.read_figure(log_text, "vin_x")
    wave = bitstream.read_waveform(run_dir / "dc_wave.txt")
    for name in ("dout", "ready", "clk"):
        if name not in wave:
            raise bitstream.WaveformError(f"dc_wave.txt has no v({name})")

    # supply from the log where the deck prints it, else the clock swing
    if "vdd_v" in log_text:
        vdd = bitstream.read_figure(log_text, "vdd_v")
    else:
        vdd = float(wave["clk"].max())

    bits = bitstream.sampled_bits(wave["time"], wave["dout"], wave["ready"], wave["clk"], vdd)
    ones, density = bitstream.ones_density(bits)

    print(f"ones = {ones}")
    print(f"density = {density:.6f}")
    print(f"density_error_pct = {bitstream.density_error_pct(density, x):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        sys.exit(1)
