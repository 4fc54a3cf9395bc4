import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


show_bitstream = script("show_bitstream")
decimator_figures = script("decimator_figures")


# demo printing

def test_pcm_lines_known_answer():
    bits = np.resize([True, True, False, True, False, True, True, False], 256)
    lines = show_bitstream.pcm_lines(bits, 0.25)
    assert lines == [" ".join(["+1048576"] * 6),
                     "decimator at R = 32: 6 words from word 3, mean +1048576, ideal +1048576 "
                     "(x * 2^22), error 0.00 % FS"]


def test_pcm_lines_error_against_the_input():
    bits = np.resize([False, False, True, False], 320)
    lines = show_bitstream.pcm_lines(bits, -0.25)
    assert lines[0] == " ".join(["-2097152"] * 8)
    assert lines[-1] == ("decimator at R = 32: 8 words from word 3, mean -2097152, ideal -1048576 "
                         "(x * 2^22), error 12.50 % FS")


def test_bit_and_density_lines():
    bits = np.resize([True, False], 130)
    assert show_bitstream.bit_lines(bits) == ["10" * 32, "10" * 32, "10"]
    assert show_bitstream.density_line(bits, 0.0).startswith("input +0.000 of full scale: 65 ones in 130")


@pytest.mark.parametrize("bits", [np.ones(95, dtype=bool), np.array([0, 1, 2] * 64)])
def test_pcm_lines_refuse_short_or_garbled_bits(bits):
    with pytest.raises(ValueError):
        show_bitstream.pcm_lines(bits, 0.0)


# datasheet figures

@pytest.mark.parametrize("rate, rise", [(0, 162), (1, 258), (2, 450), (3, 450)])
def test_first_word_rise_after_en(rate, rise):
    assert decimator_figures.first_word_rise(rate) == rise


def test_first_word_rise_refuses_an_unknown_rate():
    with pytest.raises(ValueError):
        decimator_figures.first_word_rise(5)


def test_spectrum_holds_the_sine_at_minus_6_dbfs():
    frequency, level = decimator_figures.decimated_spectrum(samples=1 << 14)
    assert frequency[-1] == pytest.approx(80e3, rel=0.01)
    assert np.max(level) == pytest.approx(-6.0, abs=0.5)
    assert np.median(level[frequency < 20e3]) < -90
