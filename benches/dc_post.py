#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import agreement, loop  # noqa: E402
from rodeo_wake import bitstream, phase_events  # noqa: E402
import block_runs  # noqa: E402
import step_guide  # noqa: E402

# figures that the dc deck echoes, printed again beside the bench's own
DECK_FIGURES = ("vdd_v", "power_mw", "vin_diff_v", "vin_x", "reset_level_1p", "reset_level_1n",
                "reset_level_2p", "reset_level_2n")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise bitstream.WaveformError("SIGNOFF_DIR is not set")
    report(Path(run_dir))


def report(run_dir):
    """Figures of a dc run folder: its deck's log and waveform, and the block runs under blocks/."""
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

    try:
        full_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except KeyError as missing:
        raise bitstream.WaveformError(f"{missing} is not set") from None

    # the model of sndr_model: block runs at the same corner, from READY, at the input at the pins
    blocks_dir = run_dir / "blocks"
    logs = block_runs.read(blocks_dir)
    parameters = block_runs.parameters(logs, blocks_dir, full_scale)
    model_bits, _ = loop.run_from_ready(parameters, x, bitstream.CYCLES)
    model_density = loop.ones_density(model_bits)
    ideal = loop.ideal(parameters)
    ideal_bits, _ = loop.run_from_ready(ideal, x, bitstream.CYCLES)
    for name in ("gain1", "gain2", "divider", "settling1", "reset_level1", "comparator_offset"):
        print(f"model_{name} = {getattr(parameters, name):.6g}")
    print(f"model_ones = {int(np.count_nonzero(model_bits > 0))}")
    print(f"ideal_ones = {int(np.count_nonzero(ideal_bits > 0))}")
    print(f"model_density = {model_density:.6f}")
    print(f"model_diff_pct = {100 * abs(model_density - density):.4f}")

    # sampled states of the run
    record = agreement.sample(wave, vdd, full_scale, bitstream.CYCLES)
    if not np.array_equal(record.y > 0, bits):
        raise bitstream.WaveformError("the sampled cycles do not give the bits of DOUT")

    # v1 and v2 apart, since the larger v2 difference would hide a divider error in v1
    for name, loop_parameters in (("model", parameters), ("ideal", ideal)):
        diff = agreement.state_diff(loop_parameters, record, x)
        print(f"state_diff_{name}_v1_fs = {diff[0]:.6f}")
        print(f"state_diff_{name}_v2_fs = {diff[1]:.6f}")

    # diagnostic: the loop fitted to this run's own states, from its own start state
    reset_level1 = (bitstream.read_figure(log_text, "reset_level_1p")
                    - bitstream.read_figure(log_text, "reset_level_1n")) / full_scale
    fitted, start = agreement.fit(record, x, reset_level1)
    fit_bits, _ = loop.run_dc(fitted, x, bitstream.CYCLES, start)
    for name in ("a1", "a2", "b2", "cf_term", "offset1", "offset2", "comparator_offset"):
        print(f"fit_{name} = {getattr(fitted, name):.6g}")
    print(f"start_v1 = {start.v1:.6g}")
    print(f"start_v2 = {start.v2:.6g}")
    print(f"fit_diff_pct = {100 * abs(loop.ones_density(fit_bits) - density):.4f}")

    # phase events that the timestep guide's windows must cover
    for name in ("xdut.done", "xdut.p1", "xdut.p2"):
        if name not in wave:
            raise bitstream.WaveformError(f"dc_wave.txt has no v({name})")
    events = phase_events.phase_event_times(wave["time"], wave["clk"], wave["ready"], wave["xdut.done"],
                                            wave["xdut.p1"], wave["xdut.p2"], vdd, bitstream.CYCLES)
    for name, value in events.items():
        print(f"{name} = {value:.4f}")
    margins = step_guide.margins(events)
    for name, value in margins.items():
        print(f"guide_{name}_margin_ns = {value:.4f}")
    print(f"guide_margin_ns = {min(margins.values()):.4f}")

    for name in DECK_FIGURES:
        print(f"{name} = {bitstream.read_figure(log_text, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, block_runs.RunError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        sys.exit(1)
