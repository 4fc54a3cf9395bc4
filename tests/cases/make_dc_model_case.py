#!/usr/bin/env python3
"""Writes dc_model/dc_wave.txt and dc_model/run.log, a dc run made by the loop model.

The phases, clock, READY and DOUT follow the macro's timing, and the integrator outputs hold the
model's states, so that the dc bench's post-processing can be held to a known answer."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from model import loop  # noqa: E402

VDD = 1.2
FULL_SCALE = 0.5
PERIOD = 1 / 5.12e6
EDGE = 0.5e-9
HOLD_CYCLES = 17
CYCLES = 256
X = 0.25
RESET_1 = (0.919, 0.9213)
RESET_2 = (0.905, 0.903)
COMMON_MODE = 0.55

PARAMETERS = loop.Parameters(a1=0.246, b1=0.246, a2=0.493, b2=0.497, cf_term=0.061,
                             reset_level1=(RESET_1[0] - RESET_1[1]) / FULL_SCALE,
                             offset1=0.003, offset2=-0.004, comparator_offset=0.01)
START = loop.State(v1=0.01, v2=-0.02, y=-1.0)


def edges(points, time, before, after):
    points += [(time, before), (time + EDGE, after)]


def main(folder=HERE / "dc_model"):
    bits, states = loop.run_dc(PARAMETERS, X, CYCLES + 2, START)
    t0 = 100e-9
    columns = {name: [] for name in ("clk", "p1", "p2", "ready", "dout", "done", "o1p", "o1n", "o2p", "o2n")}

    def level(name, time, value):
        columns[name].append((time, value))

    for k in range(HOLD_CYCLES + CYCLES + 2):
        start = t0 + k * PERIOD
        c = k - HOLD_CYCLES - 1
        running = c >= -1
        half = start + PERIOD / 2
        p1_end = half + 10e-9
        p2_start = p1_end + 3e-9
        # p2 ends 0.7 ns after the next CLK rise, as in the dc runs
        p2_end = start + PERIOD + 0.7e-9

        for name, rise, fall in (("clk", start, half), ("p1", start + 2e-9, p1_end),
                                 ("p2", p2_start, p2_end)):
            level(name, rise, 0.0)
            level(name, rise + EDGE, VDD)
            level(name, fall, VDD)
            level(name, fall + EDGE, 0.0)

        # the comparator decides 3 ns before p1 ends, only once READY is up
        decides = VDD if running else 0.0
        level("done", half + 1e-9, 0.0)
        level("done", p1_end - 3e-9, 0.0)
        level("done", p1_end - 3e-9 + EDGE, decides)
        level("done", start + PERIOD + 1e-9, decides)
        level("done", start + PERIOD + 1e-9 + EDGE, 0.0)

        ready = VDD if running else 0.0
        level("ready", start + 2e-9, ready if c > -1 else 0.0)
        level("ready", start + 2e-9 + EDGE, ready)

        bit = bits[c + 1] > 0 if running else False
        level("dout", p1_end, columns["dout"][-1][1] if columns["dout"] else 0.0)
        level("dout", p1_end + EDGE, VDD if bit else 0.0)

        # second integrator integrates in p1, first in p2; each sits at its reset level otherwise
        v1, v2 = (states[c + 1] if running else (0.0, 0.0))
        for side, sign in (("p", 1), ("n", -1)):
            reset_1 = RESET_1[0] if side == "p" else RESET_1[1]
            reset_2 = RESET_2[0] if side == "p" else RESET_2[1]
            out_1 = COMMON_MODE + sign * v1 * FULL_SCALE / 2 if running else reset_1
            out_2 = COMMON_MODE + sign * v2 * FULL_SCALE / 2 if running else reset_2
            level(f"o2{side}", start + 2e-9, reset_2)
            level(f"o2{side}", start + 22e-9, out_2)
            level(f"o2{side}", p1_end, out_2)
            level(f"o2{side}", p1_end + EDGE, reset_2)
            level(f"o1{side}", p1_end, reset_1)
            level(f"o1{side}", p2_start + 20e-9, out_1)
            level(f"o1{side}", p2_end, out_1)
            level(f"o1{side}", p2_end + 2e-9, reset_1)

    time = np.unique(np.concatenate([[0.0]] + [[t for t, _ in points] for points in columns.values()]))
    names = ["dout", "ready", "clk", "done", "o1p", "o1n", "o2p", "o2n", "p1", "p2"]
    table = [time]
    for name in names:
        t, v = np.array(columns[name]).T
        table.append(np.interp(time, t, v))
    header = ["time", "v(dout)", "v(ready)", "v(clk)"] + [f"v(xdut.{n})" for n in names[3:]]

    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    with open(folder / "dc_wave.txt", "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in np.array(table).T:
            handle.write(" ".join(f"{value:.10g}" for value in row) + "\n")

    ones = int(np.count_nonzero(bits[:CYCLES] > 0))
    (folder / "run.log").write_text(
        "* written by tests/cases/make_dc_model_case.py from the loop model\n"
        f"vdd_v = {VDD}\npower_mw = 1.5\nvin_diff_v = {X * FULL_SCALE}\nvin_x = {X}\n"
        f"reset_level_1p = {RESET_1[0]}\nreset_level_1n = {RESET_1[1]}\n"
        f"reset_level_2p = {RESET_2[0]}\nreset_level_2n = {RESET_2[1]}\n"
        f"* model ones over {CYCLES} cycles: {ones}\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
