import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rodeo_wake.bitstream import WaveformError  # noqa: E402
from rodeo_wake.output_range import OUTPUTS, output_extremes  # noqa: E402

PERIOD = 200e-9
VDD = 1.2
T_READY = 10 * PERIOD + 50e-9
STEP = 10e-9


def wave(cycles_after_ready=260, ready=True):
    """CLK of 200 ns, READY rising at T_READY, outputs flat at 0.9 V unless changed."""
    time = np.arange(0.0, T_READY + cycles_after_ready * PERIOD, STEP)
    clk = np.where((time % PERIOD) >= PERIOD / 2, VDD, 0.0)
    ready_wave = np.where(time >= T_READY, VDD, 0.0) if ready else np.zeros_like(time)
    columns = {"time": time, "clk": clk, "ready": ready_wave}
    for name in OUTPUTS:
        columns[name] = np.full_like(time, 0.9)
    return columns


def set_at(columns, name, t, value):
    columns[name][int(round(t / STEP))] = value


def test_known_extremes_inside_the_converted_cycles():
    columns = wave()
    set_at(columns, "xdut.o1p", T_READY + 100 * PERIOD, 0.21)
    set_at(columns, "xdut.o1p", T_READY + 10 * PERIOD, 1.05)
    set_at(columns, "xdut.o2n", T_READY + 3 * PERIOD, 0.43)
    extremes = output_extremes(columns, VDD)
    assert extremes["xdut.o1p"] == pytest.approx((0.21, 1.05))
    assert extremes["xdut.o2n"] == pytest.approx((0.43, 0.9))
    assert extremes["xdut.o1n"] == pytest.approx((0.9, 0.9))


def test_values_before_ready_and_after_the_last_cycle_are_left_out():
    columns = wave()
    set_at(columns, "xdut.o1n", T_READY - 2 * PERIOD, 0.05)
    set_at(columns, "xdut.o1n", T_READY + 258 * PERIOD, 0.06)
    set_at(columns, "xdut.o1n", T_READY + 255 * PERIOD, 0.30)
    assert output_extremes(columns, VDD)["xdut.o1n"] == pytest.approx((0.30, 0.9))


@pytest.mark.parametrize("order", [(0.35, 0.25), (0.25, 0.35)])
def test_lowest_taken_wherever_it_comes(order):
    columns = wave()
    set_at(columns, "xdut.o2p", T_READY + 20 * PERIOD, order[0])
    set_at(columns, "xdut.o2p", T_READY + 200 * PERIOD, order[1])
    assert output_extremes(columns, VDD)["xdut.o2p"][0] == pytest.approx(0.25)


def test_no_ready_fails():
    with pytest.raises(WaveformError):
        output_extremes(wave(ready=False), VDD)


def test_run_shorter_than_the_converted_cycles_fails():
    with pytest.raises(WaveformError):
        output_extremes(wave(cycles_after_ready=200), VDD)


def test_missing_output_column_fails():
    columns = wave()
    del columns["xdut.o2n"]
    with pytest.raises(WaveformError):
        output_extremes(columns, VDD)


def write_run(folder, columns, log):
    folder.mkdir()
    names = ["time", "clk", "ready"] + list(OUTPUTS)
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "dc_wave.txt", rows, header=header, comments=" ")
    (folder / "run.log").write_text(log)


LOG = """vdd_v = 1.2
reset_level_1p      =  9.100000e-01
reset_level_1n      =  8.800000e-01
reset_level_2p      =  9.000000e-01
reset_level_2n      =  8.900000e-01
"""


def test_script_prints_each_output_against_its_reset_level(tmp_path):
    columns = wave()
    set_at(columns, "xdut.o1n", T_READY + 50 * PERIOD, 0.18)
    write_run(tmp_path / "ss_vin_dc_0.75", columns, LOG)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wide_dc.py"), str(tmp_path / "ss_vin_dc_0.75")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[1]: line.split() for line in result.stdout.splitlines()[1:]}
    assert rows["o1n"][2:6] == ["0.1800", "0.9000", "0.8800", "0.7000"]
    assert rows["o1p"][4] == "0.9100"


def test_script_fails_without_a_reset_level(tmp_path):
    write_run(tmp_path / "run", wave(), LOG.replace("reset_level_2n", "reset_level_xx"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wide_dc.py"), str(tmp_path / "run")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "reset_level_2n" in result.stderr
