import numpy as np
import pytest

from model import decimator, loop

RATES = [(0, 32), (1, 64), (2, 128)]
FULL = 1 << 22


def pattern_bits(pattern, count):
    return np.resize(np.array(pattern, dtype=np.int64), count)


# known answers

@pytest.mark.parametrize("rate, r", RATES)
@pytest.mark.parametrize("pattern, x", [([1, 1, 0, 1, 0, 1, 1, 0], 0.25), ([1, 0], 0.0),
                                        ([0, 0, 1, 0], -0.5), ([0, 1, 0, 0, 0, 1, 0, 0], -0.5)])
def test_constant_input_reads_x_from_the_third_word(rate, r, pattern, x):
    words = decimator.decimate(pattern_bits(pattern, 6 * r), rate)
    assert len(words) == 6
    assert list(words[2:]) == [int(x * FULL)] * 4


@pytest.mark.parametrize("rate, r", RATES)
def test_hogenauer_form_is_three_boxcars(rate, r):
    bits, _ = decimator.sine_bits(2048, cycles_in_record=3)
    random = np.random.default_rng(7).integers(0, 2, 2048)
    for stream in (bits, random):
        words = decimator.decimate(stream, rate)
        reference = decimator.boxcar_words(stream, rate)
        assert len(words) == 2048 // r
        assert np.array_equal(words[2:], reference[2:])
        # the first two words still see the cleared filter
        assert not np.array_equal(words[:2], reference[:2])


def test_full_scale_wraps_exactly_at_128():
    ones = decimator.decimate(np.ones(6 * 128, dtype=np.int64), 2)
    zeros = decimator.decimate(np.zeros(6 * 128, dtype=np.int64), 2)
    assert list(ones[2:]) == [FULL] * 4
    assert list(zeros[2:]) == [-FULL] * 4
    assert decimator.WIDTH == 22


def signed_word_3(value, r=128, width=22):
    """Word 3 of a +-1 Hogenauer filter in a two's complement register of the given width."""
    modulus = 1 << width
    sums, delays = [0, 0, 0], [0, 0, 0]
    word = None
    for n in range(1, 3 * r + 1):
        carry = value
        for stage in range(3):
            sums[stage] = (sums[stage] + carry) % modulus
            carry = sums[stage]
        if n % r == 0:
            word = sums[-1]
            for stage in range(3):
                word, delays[stage] = (word - delays[stage]) % modulus, word
    return word - modulus if word >= modulus // 2 else word


def test_a_signed_form_of_the_same_width_folds_full_scale():
    # +R^3 is one past the register's top, so all ones would read as all zeros
    assert signed_word_3(-1) == -(1 << 21)
    assert signed_word_3(+1) == -(1 << 21)
    assert signed_word_3(+1, width=23) == 1 << 21
    assert decimator.pcm_word(1 << 21, 2) == FULL
    assert decimator.pcm_word(0, 2) == -FULL


@pytest.mark.parametrize("comb, rate, word", [(1 << 15, 0, FULL), (0, 0, -FULL),
                                              (1 << 14, 0, 0), (1 << 17, 1, 0),
                                              (3 << 19, 2, FULL // 2), (3 << 19, 3, FULL // 2)])
def test_scale_is_a_shift(comb, rate, word):
    assert decimator.pcm_word(comb, rate) == word


# frequency response

@pytest.mark.parametrize("rate, r", RATES)
def test_droop_matches_the_sinc_cubed(rate, r):
    f = 20e3
    expected = 60 * np.log10(abs(np.sin(np.pi * f * r / loop.FS) / (r * np.sin(np.pi * f / loop.FS))))
    assert decimator.response_db(f, rate) == pytest.approx(expected, abs=1e-6)
    assert decimator.response_db(0.0, rate) == pytest.approx(0.0, abs=1e-9)


def test_droop_figures():
    droops = [decimator.response_db(20e3, rate) for rate, _ in RATES]
    assert droops == pytest.approx([-0.67, -2.74, -11.77], abs=0.01)


def test_alias_rejection_is_the_least_attenuation_of_the_band():
    # the lower edge passes most at 32, since the denominator grows past the null
    assert decimator.alias_rejection_db(0) == pytest.approx(-decimator.response_db(140e3, 0), abs=1e-6)
    assert decimator.response_db(180e3, 0) < decimator.response_db(140e3, 0)
    # at 128 the band starts at the passband's edge
    assert decimator.alias_rejection_db(2) == pytest.approx(-decimator.response_db(20e3, 2), abs=1e-6)


def test_sndr_of_the_decimated_sine():
    decimated_32, ideal_32 = decimator.sndr_figures(0)
    decimated_128, ideal_128 = decimator.sndr_figures(2)
    assert 77 < ideal_32 < 83
    assert ideal_128 == pytest.approx(ideal_32, abs=0.5)
    assert ideal_32 - 1.5 < decimated_32 <= ideal_32 + 0.5
    assert decimated_128 < decimated_32 - 3


# cycle model

def run_rows(rate, bits, lead=4):
    return [(1, 0, rate, 0)] * lead + [(1, 1, rate, int(b)) for b in bits]


@pytest.mark.parametrize("rate, r", RATES + [(3, 128)])
def test_first_word_on_the_rise_of_bit_3r(rate, r):
    bits = pattern_bits([1, 1, 0, 1, 0, 1, 1, 0], 6 * r)
    outputs = decimator.simulate(run_rows(rate, bits))
    valid = [n for n, (v, _) in enumerate(outputs) if v]
    assert valid == [4 + k * r - 1 for k in (3, 4, 5, 6)]
    assert all(outputs[n][1] == FULL // 4 for n in valid)
    assert [p for _, p in outputs[:4 + 3 * r - 1]] == [0] * (4 + 3 * r - 1)


def test_ready_low_clears_and_pcm_holds():
    bits, _ = decimator.sine_bits(2048, cycles_in_record=3)
    rows = run_rows(0, bits[:200]) + [(1, 0, 0, 1)] * 10 + [(1, 1, 0, int(b)) for b in bits[:200]]
    outputs = decimator.simulate(rows)
    held = outputs[203][1]
    assert all(v == 0 and p == held for v, p in outputs[204:214])
    valid = [n for n, (v, _) in enumerate(outputs) if v]
    assert valid == [99, 131, 163, 195, 309, 341, 373, 405]
    words = decimator.decimate(bits[:200], 0)
    assert [outputs[n][1] for n in valid[4:]] == list(words[2:6])


def test_rate_change_restarts_and_3_is_128():
    bits = pattern_bits([1, 0, 1, 1], 1200)
    rows = run_rows(2, bits[:500]) + [(1, 1, 3, int(b)) for b in bits[500:700]]
    steady = decimator.simulate(rows)
    assert [n for n, (v, _) in enumerate(steady) if v] == [387, 515, 643]

    rows = run_rows(1, bits[:300]) + [(1, 1, 0, int(b)) for b in bits[300:500]]
    outputs = decimator.simulate(rows)
    assert [n for n, (v, _) in enumerate(outputs) if v] == [195, 259, 399, 431, 463, 495]
    assert outputs[398][1] == FULL // 2


def test_reset_clears_every_output():
    bits = pattern_bits([1, 1, 1, 0], 600)
    rows = run_rows(0, bits[:150]) + [(0, 1, 0, 1)] * 3 + [(1, 1, 0, int(b)) for b in bits[:150]]
    outputs = decimator.simulate(rows)
    assert outputs[154:157] == [(0, 0)] * 3
    assert [n for n, (v, _) in enumerate(outputs) if v] == [99, 131, 252, 284]


# garbled input

@pytest.mark.parametrize("bits", [[0, 1, 2, 1], [0, 1, -1, 0], [[0, 1], [1, 0]], [0.5, 1]])
def test_bit_other_than_0_or_1_is_refused(bits):
    with pytest.raises(ValueError):
        decimator.decimate(bits, 0)


@pytest.mark.parametrize("rate", [4, -1, None, "0"])
def test_unknown_rate_is_refused(rate):
    with pytest.raises(ValueError):
        decimator.decimate([0, 1] * 64, rate)
    with pytest.raises(ValueError):
        decimator.simulate([(1, 1, rate, 1)])


@pytest.mark.parametrize("row", [(1, 1, 0, 2), (1, 2, 0, 1), (2, 1, 0, 1), (1, None, 0, 1)])
def test_garbled_row_is_refused(row):
    with pytest.raises(ValueError):
        decimator.simulate([(1, 0, 0, 0), row])


# testbench cases

def test_committed_cases_are_the_generators(tmp_path):
    import importlib.util
    from pathlib import Path

    folder = Path(__file__).parent / "cases" / "decimator"
    spec = importlib.util.spec_from_file_location("make_cases", folder / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in folder.glob("*.txt"))
    assert len(written) == 10
    for name in written:
        text = (folder / name).read_text()
        assert text.startswith("# generated by tests/cases/decimator/make_cases.py")
        assert (tmp_path / name).read_text() == text
        assert len(text.splitlines()) < 2100
