import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_probe  # noqa: E402

TICK = os.sysconf("SC_CLK_TCK")
FCLK = 5.12e6


def stat_line(name, user_s, system_s):
    fields = ["S", "1", "1", "0", "0", "-1", "0", "0", "0", "0", "0",
              str(round(user_s * TICK)), str(round(system_s * TICK)), "0", "0", "20"]
    return f"{name} 4242 (ngspice) " + " ".join(fields)


def log_block(name, points, iterations):
    return f"probe_mark {name}\nAccepted timepoints = {points}\nTransient iterations = {iterations}\n"


STATS = "\n".join([stat_line("wake", 120, 12), stat_line("start", 150, 14), stat_line("end", 198, 16)])
LOG = log_block("wake", 30000, 90000) + log_block("start", 33000, 100000) + log_block("end", 38120, 125600)


def test_control_runs_once_and_marks_in_order():
    text = cpu_probe.control_text()
    assert text.count("tran ") == 1
    assert text.index("probe_mark wake") < text.index("probe_mark start") < text.index("probe_mark end")
    assert "stop when time > 13.2u" in text and "stop when time > 15u" in text
    assert "tran 1n 20u" in text


def test_deck_keeps_the_dc_circuit_and_replaces_its_control():
    text = cpu_probe.deck_text("/h.spice", "/n.spice")
    assert text.startswith("* cpu probe of the dc deck\n.include /h.spice\n.include /n.spice\n")
    assert "xdut inp inn vrefp vrefn clk en rst_n dout ready vdd 0 modulator" in text
    assert text.count(".control") == 1
    assert "wrdata" not in text
    assert "$ROOT" not in text


def test_known_figures():
    result = cpu_probe.figures(cpu_probe.marks(STATS, LOG), FCLK)
    assert result["wake_cpu_s_per_us"] == pytest.approx(132 / 13.2)
    assert result["conversion_cpu_s_per_us"] == pytest.approx((214 - 164) / 5)
    assert result["conversion_points_per_cycle"] == pytest.approx(5120 / 25.6)
    assert result["conversion_iterations_per_cycle"] == pytest.approx(25600 / 25.6)


def test_marks_out_of_order_fail():
    swapped = "\n".join([stat_line("wake", 150, 14), stat_line("start", 120, 12), stat_line("end", 198, 16)])
    with pytest.raises(cpu_probe.ProbeError):
        cpu_probe.figures(cpu_probe.marks(swapped, LOG), FCLK)


@pytest.mark.parametrize("stats, log", [
    (STATS.rsplit("\n", 1)[0], LOG),
    (STATS, LOG.replace("probe_mark end", "probe_mark done")),
    (STATS, LOG.replace("Accepted timepoints = 38120", "Accepted timepoints = lots")),
    ("", ""),
])
def test_missing_or_garbled_marks_fail(stats, log):
    with pytest.raises(cpu_probe.ProbeError):
        cpu_probe.marks(stats, log)
