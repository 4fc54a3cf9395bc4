import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rodeo_wake import bitstream

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

PERIOD = 1 / 5.12e6
VDD = 1.2
EDGE = 1e-9
FIRST_RISE = 200e-9


def breakpoints(intervals, t_end):
    """Piecewise-linear 0/VDD signal, high in each (start, stop) interval, with 1 ns edges."""
    times, values = [0.0], [0.0]
    for start, stop in intervals:
        times += [start, start + EDGE, stop, stop + EDGE]
        values += [0.0, VDD, VDD, 0.0]
    times.append(t_end)
    values.append(0.0)
    assert np.all(np.diff(times) > 0)
    return np.array(times), np.array(values)


def clock_run(dout_intervals, cycles=262, ready_rises=(3,), ready_falls=()):
    """CLK rising at FIRST_RISE + k PERIOD, READY rising half a period before the listed edges."""
    rises = FIRST_RISE + PERIOD * np.arange(cycles)
    t_end = rises[-1] + PERIOD
    clk = breakpoints([(t, t + PERIOD / 2) for t in rises], t_end)

    ready_on = [rises[k] - PERIOD / 2 for k in ready_rises]
    ready_off = [rises[k] - PERIOD / 2 for k in ready_falls] + [t_end - 2 * EDGE]
    ready = breakpoints(list(zip(ready_on, ready_off)), t_end)

    dout = breakpoints(dout_intervals(rises), t_end)

    time = np.unique(np.round(np.concatenate([clk[0], ready[0], dout[0]]), 12))
    wave = {
        "time": time,
        "dout": np.interp(time, *dout),
        "ready": np.interp(time, *ready),
        "clk": np.interp(time, *clk),
    }
    return wave, rises


def held_bits(bits):
    """DOUT holding bit k from 100 ns before CLK rise k until 100 ns before rise k + 1."""
    def intervals(rises):
        merged = []
        for t, bit in zip(rises, bits):
            start, stop = t - 100e-9, t + PERIOD - 100e-9
            if not bit:
                continue
            if merged and abs(merged[-1][1] - start) < 1e-12:
                merged[-1] = (merged[-1][0], stop)
            else:
                merged.append((start, stop))
        return merged
    return intervals


def bits_of(wave, **options):
    return bitstream.sampled_bits(wave["time"], wave["dout"], wave["ready"], wave["clk"], VDD, **options)


def write_wrdata(path, wave):
    names = ["time", "v(dout)", "v(ready)", "v(clk)"]
    columns = [wave["time"], wave["dout"], wave["ready"], wave["clk"]]
    lines = [" " + "".join(name.ljust(16) for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e}".ljust(16) for value in row))
    path.write_text("\n".join(lines) + "\n")


def pattern_96_of_256():
    """Ones at three of every eight cycles, framed by ones that must not be counted."""
    counted = [(3 * k) % 8 < 3 for k in range(256)]
    return [True, True, True] + counted + [True, True, True]


# crossings

def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.2, 1.0, 0.2, 1.0])
    assert bitstream.rising_crossings(time, signal, 0.6) == pytest.approx([1.5, 3.5])


def test_falling_crossing_is_not_a_rise():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([1.0, 0.0, 0.0])
    assert bitstream.rising_crossings(time, signal, 0.5).size == 0


# density

def test_96_ones_in_256():
    wave, _ = clock_run(held_bits(pattern_96_of_256()))
    ones, density = bitstream.ones_density(bits_of(wave))
    assert ones == 96
    assert density == 0.375


def test_error_against_ideal_density():
    assert bitstream.density_error_pct(0.375, -0.25) == pytest.approx(0.0, abs=1e-12)
    assert bitstream.density_error_pct(0.375, 0.25) == pytest.approx(25.0)
    assert bitstream.density_error_pct(0.5, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert bitstream.density_error_pct(0.50390625, 0.0) == pytest.approx(0.390625)
    assert bitstream.density_error_pct(0.49609375, 0.0) == pytest.approx(0.390625)


def test_samples_before_the_rising_edge():
    """DOUT is high only from 20 ns to 2 ns before chosen CLK rises, so a sample after the
    rise, before the fall or too early reads zero."""
    chosen = set(range(3, 259, 5))

    def intervals(rises):
        return [(t - 20e-9, t - 2e-9) for k, t in enumerate(rises) if k in chosen]

    wave, _ = clock_run(intervals)
    assert int(bits_of(wave).sum()) == len(chosen)
    assert int(bits_of(wave, lead=-5e-9).sum()) == 0
    assert int(bits_of(wave, lead=25e-9).sum()) == 0


def test_counts_from_the_first_ready_rise():
    bits = [False] * 3 + [True] * 7 + [False] * 252
    wave, _ = clock_run(held_bits(bits), ready_rises=(3, 10), ready_falls=(5,))
    assert int(bits_of(wave).sum()) == 7


def test_takes_exactly_256_cycles():
    bits = [False] * 3 + [True] * 256 + [False] * 3
    wave, _ = clock_run(held_bits(bits))
    ones, density = bitstream.ones_density(bits_of(wave))
    assert (ones, density) == (256, 1.0)

    bits = [False] * 4 + [True] * 255 + [True] * 3
    wave, _ = clock_run(held_bits(bits))
    assert bitstream.ones_density(bits_of(wave)) == (255, 255 / 256)


def test_too_few_clock_edges_fail():
    wave, _ = clock_run(held_bits([True] * 258), cycles=258)
    with pytest.raises(bitstream.WaveformError, match="255 CLK rises"):
        bits_of(wave)


def test_missing_ready_edge_fails():
    wave, _ = clock_run(held_bits([True] * 262))
    low = dict(wave, ready=np.zeros_like(wave["time"]))
    with pytest.raises(bitstream.WaveformError, match="READY"):
        bits_of(low)
    high = dict(wave, ready=np.full_like(wave["time"], VDD))
    with pytest.raises(bitstream.WaveformError, match="READY"):
        bits_of(high)


# file reading

def test_reads_ngspice_wrdata():
    wave = bitstream.read_waveform(CASES / "wrdata_short.txt")
    assert sorted(wave) == ["clk", "dout", "ready", "time"]
    bits = bits_of(wave, cycles=4)
    assert bits.tolist() == [True, False, True, False]
    with pytest.raises(bitstream.WaveformError, match="4 CLK rises"):
        bits_of(wave, cycles=5)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(dout) v(ready) v(clk)\n",
        " time v(dout) v(ready) v(clk)\n 0 0 0 0\n",
        " time v(dout) v(ready) v(clk)\n 0 0 0 0\n 1e-9 0 0\n",
        " time v(dout) v(ready) v(clk)\n 0 0 0 0\n 1e-9 0 zero 0\n",
        " time v(dout) v(ready) v(clk)\n 0 0 0 0\n 1e-9 0 nan 0\n",
        " time v(dout) v(ready) v(clk)\n 0 0 0 0\n 0 0 0 0\n",
        " v(dout) v(ready) v(clk)\n 0 0 0\n 1e-9 0 0\n",
        " 0 0 0 0\n 1e-9 0 0 0\n 2e-9 0 0 0\n",
    ],
)
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "dc_wave.txt"
    path.write_text(text)
    with pytest.raises(bitstream.WaveformError):
        bitstream.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        bitstream.read_waveform(tmp_path / "dc_wave.txt")


def test_reads_figure_lines():
    log = "Circuit: dc\nvin_x = -2.500000e-01\nvdd_v = 1.08\n"
    assert bitstream.read_figure(log, "vin_x") == -0.25
    assert bitstream.read_figure(log, "vdd_v") == 1.08
    assert bitstream.read_figure("vin_x = 0.25\nvin_x = 2.5e-01\n", "vin_x") == 0.25


@pytest.mark.parametrize(
    "log",
    ["", "vin_x =\n", "vin_x = quarter\n", "xvin_x = 0.25\n", "vin_x = 0.25\nvin_x = -0.25\n"],
)
def test_bad_figure_lines_fail(log):
    with pytest.raises(bitstream.WaveformError):
        bitstream.read_figure(log, "vin_x")


# post script

def run_post(run_dir):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(SIGNOFF_VREFP="0.8", SIGNOFF_VREFN="0.3")
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run(
        [sys.executable, "benches/dc_post.py"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_post_prints_density(tmp_path):
    wave, _ = clock_run(held_bits(pattern_96_of_256()))
    write_wrdata(tmp_path / "dc_wave.txt", wave)
    (tmp_path / "run.log").write_text("vdd_v = 1.2\nvin_x = -0.25\n")
    result = run_post(tmp_path)
    # the density comes first; the model agreement then needs the block runs
    assert result.returncode == 1
    assert "no block run" in result.stderr
    printed = figures(result.stdout)
    assert int(printed["ones"]) == 96
    assert float(printed["density"]) == 0.375
    assert float(printed["density_error_pct"]) == 0.0


def test_post_takes_vdd_from_clock(tmp_path):
    wave, _ = clock_run(held_bits(pattern_96_of_256()))
    write_wrdata(tmp_path / "dc_wave.txt", wave)
    (tmp_path / "run.log").write_text("vin_x = 0.25\n")
    result = run_post(tmp_path)
    assert "no block run" in result.stderr
    assert float(figures(result.stdout)["density_error_pct"]) == pytest.approx(25.0)


@pytest.mark.parametrize("fault", ["no_wave", "no_log", "no_vin", "garbled", "short", "no_dir"])
def test_post_fails_without_density(tmp_path, fault):
    wave, _ = clock_run(held_bits(pattern_96_of_256()))
    if fault == "short":
        wave, _ = clock_run(held_bits([True] * 200), cycles=200)
    if fault != "no_wave":
        write_wrdata(tmp_path / "dc_wave.txt", wave)
    if fault == "garbled":
        with open(tmp_path / "dc_wave.txt", "a") as handle:
            handle.write(" 1.0e-3  1.2  x  0\n")
    if fault != "no_log":
        (tmp_path / "run.log").write_text("" if fault == "no_vin" else "vin_x = 0.0\n")

    result = run_post(None if fault == "no_dir" else tmp_path)
    assert result.returncode != 0
    assert "density_error_pct" not in result.stdout


def test_last_ready_edge_selects_the_second_wake():
    period = 200e-9
    time = np.arange(0, 600 * period, period / 20)
    clk = np.where((time % period) >= period / 2, 1.2, 0.0)
    # ready pulses high twice; dout is 1 only after the second rise
    ready = np.where(((time > 10 * period) & (time < 280 * period)) | (time > 300 * period), 1.2, 0.0)
    dout = np.where(time > 300 * period, 1.2, 0.0)
    first = bitstream.sampled_bits(time, dout, ready, clk, 1.2, cycles=256)
    last = bitstream.sampled_bits(time, dout, ready, clk, 1.2, cycles=256, ready_edge=-1)
    assert first.sum() < 256
    assert last.sum() == 256
