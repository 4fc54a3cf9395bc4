import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import blocks, loop

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "tests" / "cases" / "model_ff"
CIRCUITS = ROOT / "circuits"


# ideal loop

@pytest.mark.parametrize("x, miss", [(-0.375, 1), (-0.25, 1), (-0.125, 0), (0.0, 0), (0.125, 0),
                                     (0.25, 1), (0.375, 1)])
def test_ideal_loop_misses_by_the_architecture_count(x, miss):
    bits, _ = loop.run_dc(loop.Parameters(), x, 256)
    ones = np.count_nonzero(bits > 0)
    assert abs(ones - 128 * (1 + x)) == miss


@pytest.mark.parametrize("held_bit, v1", [(-1.0, 0.02 + 0.25 * 1.25), (1.0, 0.02 - 0.25 * 0.75)])
def test_ready_state_takes_the_held_bit(held_bit, v1):
    parameters = loop.Parameters(reset_level1=0.02, cf_term=0.06)
    state = loop.ready_state(parameters, 0.25, held_bit)
    assert state.v1 == pytest.approx(v1)
    # the second integrator sees the first at its reset level, so only the dac and Cf terms remain
    assert state.v2 == pytest.approx(-0.5 * held_bit + 0.06 * (0.25 - held_bit))
    assert state.y == held_bit


def test_run_from_ready_counts_the_first_decision():
    parameters = loop.Parameters(reset_level1=0.02, cf_term=0.06)
    bits, states = loop.run_from_ready(parameters, 0.25, 256)
    assert np.allclose(states[0], [0.3325, 0.575])
    assert bits[0] == 1
    assert np.count_nonzero(bits > 0) == 160


def test_states_are_taken_before_the_update():
    bits, states = loop.run_dc(loop.Parameters(), 0.25, 3)
    assert np.allclose(states[0], [0, 0])
    assert bits[0] == 1
    assert np.allclose(states[1], [0.25 * (0.25 - 1), -0.5])
    assert np.allclose(states[2], [0.25 * (0.25 - 1) + 0.25 * (0.25 + 1), -0.5 + 0.5 * 0.25 * (0.25 - 1) + 0.5])


def reference_sndr(amplitude, bin_, samples=1 << 16, osr=128):
    x = amplitude * np.sin(2 * np.pi * bin_ * np.arange(samples) / samples)
    v1 = v2 = 0.0
    y = np.empty(samples)
    for n in range(samples):
        y[n] = 1.0 if v2 >= 0 else -1.0
        v1, v2 = v1 + 0.25 * (x[n] - y[n]), v2 + 0.5 * (v1 - y[n])
    k = np.arange(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * k / samples)
    power = np.abs(np.fft.fft(y * window)[: samples // 2]) ** 2
    band = samples // (2 * osr)
    signal = power[bin_ - 3: bin_ + 4].sum()
    noise = power[3: band + 1].sum() - signal
    return 10 * np.log10(signal / noise)


def test_ideal_sine_matches_a_plain_reference():
    x, signal_bin = loop.sine_record()
    assert 3 < signal_bin < 256
    assert np.max(np.abs(x)) == pytest.approx(10 ** (-6 / 20), rel=1e-3)
    model = loop.sine_sndr(loop.Parameters())
    assert model == pytest.approx(reference_sndr(10 ** (-6 / 20), signal_bin), abs=1.0)
    # about 80 dB of SQNR at -6 dBFS
    assert 77 < model < 83


def test_halved_opamp_gain_moves_the_figure():
    low = loop.Parameters(gain1=60, c_sum1_ratio=0.75, gain2=60, c_sum2_ratio=2.2)
    lower = replace(low, gain1=30, gain2=30)
    assert loop.sine_sndr(lower) < loop.sine_sndr(low) - 3


def test_swapped_coefficients_move_the_figure():
    ideal = loop.sine_sndr(loop.Parameters())
    swapped = loop.Parameters(a1=0.5, b1=0.5, a2=0.25, b2=0.25)
    assert abs(loop.sine_sndr(swapped) - ideal) > 1


def test_halved_input_gain_moves_the_dc_density():
    bits, _ = loop.run_dc(loop.Parameters(b1=0.125), 0.25, 256)
    assert loop.ones_density(bits) == pytest.approx((1 + 0.125) / 2, abs=0.01)


def test_noise_needs_a_seed_and_repeats_with_it():
    noisy = loop.Parameters(noise1=1e-3, noise2=1e-3)
    x = loop.sine_record()[0][:4096]
    first, _ = loop.run(noisy, x, 4096, seed=3)
    again, _ = loop.run(noisy, x, 4096, seed=3)
    quiet, _ = loop.run(noisy, x, 4096)
    ideal, _ = loop.run(loop.Parameters(), x, 4096)
    assert np.array_equal(first, again)
    assert np.array_equal(quiet, ideal)
    assert not np.array_equal(first, quiet)


def test_short_sine_is_refused():
    with pytest.raises(ValueError):
        loop.sine_sndr(loop.Parameters(), samples=1 << 12)


def test_input_noise_known_answer():
    # 1e-3 of the reference per cycle on v1 with b1 = 0.25 is 2 mV at the input, 1/128 in band
    parameters = loop.Parameters(noise1=0.25e-3)
    assert loop.input_noise_uvrms(parameters, 0.5) == pytest.approx(500 / np.sqrt(128), rel=1e-9)


def test_sine_figures_are_the_sndr_and_the_input_noise():
    parameters = loop.Parameters(noise1=0.25e-3)
    sndr, noise = loop.sine_figures(parameters, 0.5, seed=2)
    assert sndr == loop.sine_sndr(parameters, seed=2)
    assert noise == loop.input_noise_uvrms(parameters, 0.5)
    # 44 uV in band against a 177 mV rms sine is 72 dB, under 80 dB of quantisation noise
    assert 69 < sndr < 73


def test_finite_gain_pole_and_gain():
    pole, gain = loop.integrator_pole_gain(1000, 0.75)
    assert pole == pytest.approx(1 / 1.00075)
    assert gain == pytest.approx(pole / 1.001)
    assert loop.integrator_pole_gain(np.inf, 0.75) == (1.0, 1.0)


def test_settling_and_divider_scale_the_first_update():
    pole, gain = loop.Parameters(settling1=0.01, beta1=0.5, divider=0.02).first_stage()
    assert pole == pytest.approx(0.995)
    assert gain == pytest.approx(0.995 * 0.98)


def test_step_known_answer():
    parameters = loop.Parameters(cf_term=0.06, reset_level1=0.02, offset1=0.001, offset2=-0.002)
    v1, v2 = loop.step(parameters, 0.25, 0.1, -0.2, 1.0, -1.0)
    assert v1 == pytest.approx(0.1 + 0.25 * (0.25 - 1) + 0.001, abs=1e-12)
    assert v2 == pytest.approx(-0.2 + 0.5 * 0.1 - 0.5 + 0.06 * (0.25 + 1) - 0.5 * 0.02 - 0.002, abs=1e-12)


def test_step_replays_a_run_with_its_own_bits():
    parameters = loop.Parameters(gain1=300, c_sum1_ratio=0.75, gain2=400, c_sum2_ratio=2.2,
                                 divider=0.02, cf_term=0.06, reset_level1=-0.01, offset1=0.001)
    start = loop.State(v1=0.05, v2=-0.1, y=1.0)
    bits, states = loop.run_dc(parameters, 0.25, 64, start)
    last = np.concatenate([[start.y], bits[:-2]])
    v1, v2 = loop.step(parameters, 0.25, states[:-1, 0], states[:-1, 1], bits[:-1], last)
    assert np.allclose(v1, states[1:, 0], atol=1e-12)
    assert np.allclose(v2, states[1:, 1], atol=1e-12)


def test_ideal_keeps_the_capacitor_ratios_alone():
    measured = loop.Parameters(a1=0.246, b1=0.246, a2=0.497, b2=0.503, divider=0.02, gain1=300,
                               c_sum1_ratio=0.75, settling1=1e-4, beta1=0.5, gain2=400,
                               c_sum2_ratio=2.2, cf_term=0.063, reset_level1=-0.01, offset1=0.001,
                               offset2=-0.002, comparator_offset=0.01, noise1=1e-4, noise2=1e-4)
    assert loop.ideal(measured) == loop.Parameters(a1=0.246, b1=0.246, a2=0.497, b2=0.503)


# block-run parsers

def test_figures_known_answer():
    text = "a1_gain_db = 50.5\nnoise\n a1_gain_db = 53.25 \nother = 1\n"
    assert blocks.figures(text, "a1_gain_db") == [50.5, 53.25]
    assert blocks.figure(text, "other") == 1.0


@pytest.mark.parametrize("text", ["", "a1_gain_db = \n", "a1_gain_db = nan\n", "a1_gain_db = 5 dB\n"])
def test_figures_garbled_or_missing_fail(text):
    with pytest.raises(blocks.BlockRunError):
        blocks.figures(text, "a1_gain_db")


def test_conflicting_figure_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.figure("x = 1\nx = 2\n", "x")


def test_spectrum_known_answer(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n 1e2 2e-6\n 1e3 7e-7\n 1e4 2e-7\n")
    frequency, density = blocks.read_spectrum(path)
    assert list(frequency) == [100, 1000, 10000]
    assert density[1] == 7e-7


@pytest.mark.parametrize("text", [
    " frequency inoise_spectrum\n 1e2 2e-6\n",
    " frequency onoise_spectrum\n 1e2 2e-6\n 1e3 7e-7\n",
    " frequency inoise_spectrum\n 1e2 2e-6\n 1e3 x\n",
    " frequency inoise_spectrum\n 1e3 2e-6\n 1e2 7e-7\n",
    " frequency inoise_spectrum\n 1e2 2e-6\n 1e3 -7e-7\n",
    " frequency inoise_spectrum\n 1e2 2e-6\n 1e3\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockRunError):
        blocks.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.read_spectrum(tmp_path / "noise.txt")


def test_gains_known_answer():
    frequency, a1, a2 = blocks.read_gains(BLOCKS / "gain.txt")
    assert frequency[0] == 100 and frequency[-1] == pytest.approx(1e10)
    # inverting, 52.4 dB at mid range at ff, below unity at 1 GHz
    assert a1[0].real < 0 and 20 * np.log10(abs(a1[0])) == pytest.approx(52.4, abs=0.1)
    assert abs(np.interp(1e9, frequency, np.abs(a1))) < 1


def test_capacitors_known_answer():
    caps = blocks.capacitors(CIRCUITS, 1e-12)
    assert caps.cs1 == pytest.approx(1e-12)
    assert caps.ci1 == pytest.approx(4e-12)
    assert caps.cf1 == pytest.approx(1e-12 * (73 / 25.8) ** 2)
    assert caps.cs2 / caps.ci2 == pytest.approx(0.5, rel=0.01)
    assert 2 * caps.cdac2 / caps.ci2 == pytest.approx(0.5, rel=0.001)


def test_capacitor_of_the_wrong_kind_fails(tmp_path):
    for name in ("integrator1.spice", "integrator2.spice"):
        (tmp_path / name).write_text((CIRCUITS / name).read_text())
    first = tmp_path / "integrator1.spice"
    first.write_text(first.read_text().replace("xcsp ap sp cap_cmim", "xcsp ap sp rppd"))
    with pytest.raises(blocks.BlockRunError):
        blocks.capacitors(tmp_path, 1e-12)


def test_noise_variance_known_answer():
    frequency = np.linspace(1e3, 1e9, 200001)
    density = np.full(frequency.size, 10e-9)
    stiff = np.full(frequency.size, -1e9 + 0j)
    once = blocks.sampled_noise_variance(frequency, density, stiff, 0.5, 0.5, 1.0, 0.0)
    assert once == pytest.approx(1e-16 * (1e9 - 1e3), rel=1e-6)
    # two samples half a period apart: white noise adds, so the variance doubles
    twice = blocks.sampled_noise_variance(frequency, density, stiff, 0.5, 0.5, 1.0, 1.0)
    assert twice == pytest.approx(2 * once, rel=0.01)
    # noise far below the clock cancels between the two samples
    slow = np.linspace(1, 1e3, 1001)
    cancelled = blocks.sampled_noise_variance(slow, np.full(slow.size, 10e-9), np.full(slow.size, -1e9 + 0j),
                                              0.5, 0.5, 1.0, 1.0)
    assert cancelled < 1e-6 * 1e-16 * 1e3


def test_block_parameters_from_the_ff_runs():
    p = block_parameters()
    assert p.gain1 == pytest.approx(10 ** (min(blocks.figures((BLOCKS / "opamp.log").read_text(),
                                                              "a1_gain_db")) / 20))
    assert p.a1 == p.b1 == pytest.approx(0.25, rel=1e-3)
    assert p.cf_term == pytest.approx(0.5 * (25.8 / 73) ** 2, rel=0.01)
    assert p.divider == pytest.approx(0.02, abs=0.01)
    assert p.reset_level1 == pytest.approx((0.899375 - 0.911107) / 0.5)
    assert p.comparator_offset == pytest.approx(-0.0183105e-3 / 0.5)
    assert 0 < loop.input_noise_uvrms(p, 0.5) < 200


def block_parameters(root=BLOCKS, opamp=None):
    opamp = opamp if opamp is not None else (root / "opamp.log").read_text()
    return blocks.parameters(opamp, root / "gain.txt", root / "noise_a1.txt", root / "noise_a2.txt",
                             (root / "settle.log").read_text(), (root / "offset.log").read_text(),
                             CIRCUITS, 85, 0.5)


def test_lowest_gain_is_taken_in_either_order():
    text = (BLOCKS / "opamp.log").read_text()
    forward = "a1_gain_db = 40\na1_gain_db = 50\n" + text.replace("a1_gain_db", "old_gain")
    backward = "a1_gain_db = 50\na1_gain_db = 40\n" + text.replace("a1_gain_db", "old_gain")
    assert block_parameters(opamp=forward).gain1 == pytest.approx(100)
    assert block_parameters(opamp=backward).gain1 == pytest.approx(100)


@pytest.mark.parametrize("name", ["gain.txt", "noise_a1.txt", "noise_a2.txt", "settle.log",
                                  "offset.log", "opamp.log"])
def test_missing_block_run_fails(tmp_path, name):
    for path in BLOCKS.iterdir():
        if path.name != name:
            (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises((OSError, blocks.BlockRunError)):
        block_parameters(tmp_path)


@pytest.mark.parametrize("name, old, new", [
    ("settle.log", "settling_error = ", "settling_error = x"),
    ("settle.log", "rin_divider = ", "rin_divider = 0.7"),
    ("offset.log", "search_complete = 1", "search_complete = 0"),
    ("opamp.log", "cap_unit_f = ", "cap_unit_f = -"),
    ("noise_a1.txt", "e-0", "e+x"),
])
def test_garbled_block_run_fails(tmp_path, name, old, new):
    for path in BLOCKS.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    target = tmp_path / name
    assert old in target.read_text()
    target.write_text(target.read_text().replace(old, new, 1))
    with pytest.raises(blocks.BlockRunError):
        block_parameters(tmp_path)


def test_block_run_fails_when_ngspice_fails(tmp_path, failing_ngspice):
    sys.path.insert(0, str(ROOT / "benches"))
    import block_runs
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(block_runs.RunError):
        block_runs.simulate("opamp", deck, tmp_path, "header.spice", "cells.spice")


# the model of a dc run follows its block runs

def ready_count(x, opamp=None, offset=None):
    parameters = blocks.parameters(opamp or (BLOCKS / "opamp.log").read_text(), BLOCKS / "gain.txt", None, None,
                                   (BLOCKS / "settle.log").read_text(),
                                   offset or (BLOCKS / "offset.log").read_text(), CIRCUITS, None, 0.5)
    bits, _ = loop.run_from_ready(parameters, x, 256)
    return np.count_nonzero(bits > 0)


@pytest.mark.parametrize("x", [-0.25, 0.0, 0.25])
def test_halved_block_gain_moves_the_dc_count(x):
    text = (BLOCKS / "opamp.log").read_text()
    halved = re.sub(r"^(a[12]_gain_db = )(\S+)$",
                    lambda match: f"{match.group(1)}{float(match.group(2)) - 20 * np.log10(2):.6f}",
                    text, flags=re.M)
    assert halved != text
    assert ready_count(x, opamp=halved) != ready_count(x)


def test_doubled_comparator_offset_moves_the_dc_count():
    # 15 mV is about one sigma of the comparator offset runs
    text = (BLOCKS / "offset.log").read_text()
    single = re.sub(r"^offset_mv = \S+$", "offset_mv = 15", text, flags=re.M)
    double = re.sub(r"^offset_mv = \S+$", "offset_mv = 30", text, flags=re.M)
    assert ready_count(0.0, offset=single) != ready_count(0.0, offset=double)


def test_noise_spectra_come_in_pairs():
    with pytest.raises(blocks.BlockRunError):
        blocks.parameters((BLOCKS / "opamp.log").read_text(), BLOCKS / "gain.txt", BLOCKS / "noise_a1.txt", None,
                          (BLOCKS / "settle.log").read_text(), (BLOCKS / "offset.log").read_text(),
                          CIRCUITS, 85, 0.5)
