#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402
import dc_post  # noqa: E402

RELATIVE_INCLUDE = re.compile(r"^\.include\s+([^/\s]\S*)\s*$", re.M)


def deck_text(header, netlist, title="* dc run", control=None):
    """benches/dc.sp on signoff's header (which sets vin_dc) and netlist, the sequencer's stand-in
    inlined and the deck's own includes taken from the project; control replaces the deck's
    .control block."""
    body = (ROOT / "benches" / "dc.sp").read_text().split("\n", 1)[1]
    if control is not None:
        body = body.split(".control", 1)[0] + control
    stand_in = (ROOT / "benches" / "sequencer_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(".include benches/sequencer_cosim.spice\n", stand_in)
    body = RELATIVE_INCLUDE.sub(lambda match: f".include {ROOT / match.group(1)}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise block_runs.RunError(f"{missing} is not set") from None

    # the whole modulator in the background, the block runs of its corner beside it
    (run_dir / "deck.sp").write_text(deck_text(header, netlist))
    modulator = block_runs.start(run_dir)
    try:
        block_runs.run(run_dir / "blocks", header, netlist, noise=False)
    except BaseException:
        modulator.kill()
        modulator.wait()
        raise
    block_runs.finish("dc", modulator, run_dir)
    dc_post.report(run_dir)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, block_runs.RunError) as error:
        print(f"dc_bench: {error}", file=sys.stderr)
        sys.exit(1)
