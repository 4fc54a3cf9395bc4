#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks, loop  # noqa: E402
import block_runs  # noqa: E402

SEED = 1


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        full_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except KeyError as missing:
        raise block_runs.RunError(f"{missing} is not set") from None

    logs = block_runs.run(run_dir, header, netlist)
    parameters = block_runs.parameters(logs, run_dir, full_scale, temperature)
    for name, value in vars(parameters).items():
        print(f"model_{name} = {value:.6g}")
    print(f"p2_width_ns = {blocks.figure(logs['phases'], 'p2_width_ns'):.4f}")
    for name in ("out_cm1_v", "out_cm2_v"):
        print(f"{name} = {blocks.figure(logs['settle'], name):.4f}")

    sndr, noise = loop.sine_figures(parameters, full_scale, seed=SEED)
    print(f"noise_uvrms = {noise:.3f}")
    print(f"sndr_db = {sndr:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, block_runs.RunError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
