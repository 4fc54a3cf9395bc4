#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rodeo_wake import bitstream, wake  # noqa: E402
import block_runs  # noqa: E402

# floating-capacitor voltage and EN time of each case; the second EN is half a period later
CASES = {1: (0.0, "300n"), 2: (1.0, "397.66n")}
CURRENTS = ("i_a1", "i_a2", "i_cmp", "i_ph")


class CaseError(RuntimeError):
    pass


def deck_text(case, header, netlist):
    """The case's deck: signoff's header and netlist, the case's parameters, then benches/wake.sp."""
    vf0, ten = CASES[case]
    body = (ROOT / "benches" / "wake.sp").read_text().split("\n", 1)[1]
    stand_in = (ROOT / "benches" / "sequencer_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(".include benches/sequencer_cosim.spice\n", stand_in)
    return (f"* wake case {case}\n.include {header}\n.include {netlist}\n"
            f".param wake_vf0={vf0} wake_ten={ten}\n{body}")


def start(case, run_dir, header, netlist):
    folder = run_dir / f"case{case}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text(case, header, netlist))
    return block_runs.start(folder)


def finish(case, process, run_dir):
    folder = run_dir / f"case{case}"
    text = block_runs.finish(f"case {case}", process, folder)
    vdd = bitstream.read_figure(text, "vdd_v")
    return wake.wake_time(bitstream.read_waveform(folder / "wake.txt"), vdd, CURRENTS)


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise CaseError(f"{missing} is not set") from None
    processes = {case: start(case, run_dir, header, netlist) for case in CASES}
    times = []
    for case, process in processes.items():
        times.append(finish(case, process, run_dir))
        print(f"wake_case_us = {times[-1] * 1e6:.4f}")
    print(f"wake_us = {max(times) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, CaseError, block_runs.RunError) as error:
        print(f"wake_cases: {error}", file=sys.stderr)
        sys.exit(1)
