#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, loop  # noqa: E402

DECKS = ROOT / "benches" / "model"
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|Unable to open", re.M)
SEED = 1


class RunError(RuntimeError):
    pass


def simulate(name, deck, run_dir, header, netlist, extra=""):
    """One block run in its own folder; its log, or RunError when ngspice fails."""
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    body = deck.read_text().split("\n", 1)[1]
    (folder / "deck.sp").write_text(f"* model block run {name}\n.include {header}\n.include {netlist}\n"
                                    f"{extra}{body}")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    failure = FAILED.search(text)
    if status != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {status}"
        raise RunError(f"{name}: ngspice failed ({reason}); see {folder / 'run.log'}")
    return text


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        full_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except KeyError as missing:
        raise RunError(f"{missing} is not set") from None

    opamp = simulate("opamp", DECKS / "opamp.sp", run_dir, header, netlist)
    simulate("noise", DECKS / "noise.sp", run_dir, header, netlist)
    offset = simulate("offset", ROOT / "benches" / "comparator_offset.sp", run_dir, header, netlist)
    phases = simulate("phases", DECKS / "phases.sp", run_dir, header, netlist)

    # the settling error is taken at the end of the shortest p2 that the phases run gives
    p2_ns = blocks.figure(phases, "p2_width_ns")
    settle = simulate("settle", DECKS / "settle.sp", run_dir, header, netlist,
                      f".param p2_window={p2_ns:.4f}n\n.include {ROOT / 'circuits' / 'integrator2.spice'}\n")

    parameters = blocks.parameters(opamp, run_dir / "opamp" / "gain.txt", run_dir / "noise" / "noise_a1.txt",
                                   run_dir / "noise" / "noise_a2.txt", settle, offset,
                                   ROOT / "circuits", temperature, full_scale)
    for name, value in vars(parameters).items():
        print(f"model_{name} = {value:.6g}")
    print(f"p2_width_ns = {p2_ns:.4f}")

    sndr, noise = loop.sine_figures(parameters, full_scale, seed=SEED)
    print(f"noise_uvrms = {noise:.3f}")
    print(f"sndr_db = {sndr:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RunError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
