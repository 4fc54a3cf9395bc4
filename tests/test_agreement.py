import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import agreement, loop
from rodeo_wake import bitstream

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "dc_model"
BLOCKS = ROOT / "tests" / "cases" / "model_ff"
POST = ROOT / "benches" / "dc_post.py"

sys.path.insert(0, str(ROOT / "benches"))
import block_runs  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_dc_model_case as case  # noqa: E402


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VREFP="0.8", SIGNOFF_VREFN="0.3")
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def copy_case(tmp_path):
    """The model-made dc run, with the ff block runs as the run's own."""
    for path in CASE.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    for name in ("opamp", "settle", "offset"):
        (tmp_path / "blocks" / name).mkdir(parents=True)
        (tmp_path / "blocks" / name / "run.log").write_bytes((BLOCKS / f"{name}.log").read_bytes())
    return tmp_path


def test_case_is_what_its_generator_writes(tmp_path):
    case.main(tmp_path)
    for name in ("dc_wave.txt", "run.log"):
        assert (tmp_path / name).read_text() == (CASE / name).read_text()


def test_post_known_answer(tmp_path):
    result = post(copy_case(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["ones"] == 161
    assert figures["power_mw"] == 1.5
    # the block-run model of the ff runs at x = 0.25 gives 160, one count below the case
    assert figures["model_gain1"] == pytest.approx(293.06, abs=0.01)
    assert figures["model_ones"] == 160
    assert figures["model_diff_pct"] == pytest.approx(100 / 256, abs=1e-4)
    assert figures["ideal_ones"] == 160
    # against the ideal a1 of 0.25 the case's 0.246 and offset of 0.003 leave 0.006 where y = +1
    assert figures["state_diff_ideal_v1_fs"] == pytest.approx(0.006, abs=1e-6)
    assert figures["state_diff_ideal_v2_fs"] == pytest.approx(0.079899, abs=2e-6)
    assert figures["state_diff_model_v1_fs"] == pytest.approx(0.006302, abs=2e-6)
    assert figures["state_diff_model_v2_fs"] == pytest.approx(0.019504, abs=2e-6)
    assert figures["fit_diff_pct"] == 0
    assert figures["fit_a1"] == pytest.approx(0.246, abs=1e-6)
    assert figures["fit_a2"] == pytest.approx(0.493, abs=1e-6)
    assert figures["fit_b2"] == pytest.approx(0.497, abs=1e-6)
    assert figures["fit_cf_term"] == pytest.approx(0.061, abs=1e-6)
    assert figures["fit_offset1"] == pytest.approx(0.003, abs=1e-6)
    assert figures["fit_offset2"] == pytest.approx(-0.004, abs=1e-6)
    assert figures["start_v1"] == pytest.approx(0.01, abs=1e-6)
    assert figures["start_v2"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["decision_latest_ns"] == pytest.approx(7.0, abs=1e-3)
    assert figures["p1_end_latest_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["p2_start_latest_ns"] == pytest.approx(13.0, abs=1e-3)
    assert figures["hold_p1_end_earliest_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["hold_p2_start_latest_ns"] == pytest.approx(13.0, abs=1e-3)
    # the case's time-out comes before the hold window opens, so its margin is negative
    assert figures["guide_hold_p1_end_margin_ns"] == pytest.approx(10.0 - 12.0, abs=1e-3)
    assert figures["guide_decision_margin_ns"] == pytest.approx(7.0 - 7.0, abs=1e-3)
    assert figures["guide_margin_ns"] == pytest.approx(-2.0, abs=1e-3)


def test_samples_match_the_model_states():
    wave = bitstream.read_waveform(CASE / "dc_wave.txt")
    record = agreement.sample(wave, case.VDD, case.FULL_SCALE)
    bits, states = loop.run_dc(case.PARAMETERS, case.X, 256, case.START)
    assert np.allclose(record.v1, states[:, 0], atol=1e-12)
    assert np.allclose(record.v2, states[:, 1], atol=1e-12)
    assert np.array_equal(record.y, bits)
    assert record.y_before == -1


def test_fitted_model_replays_the_states():
    wave = bitstream.read_waveform(CASE / "dc_wave.txt")
    record = agreement.sample(wave, case.VDD, case.FULL_SCALE)
    parameters, start = agreement.fit(record, case.X, case.PARAMETERS.reset_level1)
    assert parameters.reset_level1 == case.PARAMETERS.reset_level1
    _, states = loop.run_dc(parameters, case.X, 256, start)
    assert np.allclose(states[:, 1], record.v2, atol=1e-9)


@pytest.mark.parametrize("v2, y, expected", [
    ([-0.3, -0.1, 0.2, 0.4], [-1, -1, 1, 1], 0.05),
    ([0.4, 0.2, -0.1, -0.3], [1, 1, -1, -1], 0.05),
    ([-0.3, 0.1, 0.2, 0.4], [-1, -1, 1, 1], 0.15),
    ([0.4, 0.2, 0.1, -0.3], [1, 1, -1, -1], 0.15),
])
def test_threshold_in_both_orders(v2, y, expected):
    assert agreement.threshold(np.array(v2), np.array(y, dtype=float)) == pytest.approx(expected)


def test_threshold_needs_both_bits():
    with pytest.raises(agreement.AgreementError):
        agreement.threshold(np.array([0.1, 0.2]), np.array([1.0, 1.0]))


def test_flipped_dac_sign_fails():
    wave = bitstream.read_waveform(CASE / "dc_wave.txt")
    record = agreement.sample(wave, case.VDD, case.FULL_SCALE)
    flipped = agreement.Record(v1=-record.v1, v2=record.v2, y=record.y, y_before=record.y_before)
    with pytest.raises(agreement.AgreementError):
        agreement.fit(flipped, case.X)


@pytest.mark.parametrize("column", ["v(xdut.p2)", "v(xdut.o1n)", "v(xdut.o2p)"])
def test_missing_column_fails(tmp_path, column):
    folder = copy_case(tmp_path)
    lines = (folder / "dc_wave.txt").read_text().splitlines()
    index = lines[0].split().index(column)
    kept = ["  ".join(f for i, f in enumerate(line.split()) if i != index) for line in lines]
    (folder / "dc_wave.txt").write_text("\n".join(kept) + "\n")
    result = post(folder)
    assert result.returncode != 0
    assert "no xdut" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    folder = copy_case(tmp_path)
    text = (folder / "dc_wave.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (folder / "dc_wave.txt").write_text("\n".join(text) + "\n")
    assert post(folder).returncode != 0


@pytest.mark.parametrize("name", ["opamp", "settle", "offset"])
def test_missing_block_run_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / "blocks" / name / "run.log").unlink()
    result = post(folder)
    assert result.returncode != 0
    assert f"no block run {name}" in result.stderr


def test_missing_reset_level_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = (folder / "run.log").read_text().replace("reset_level_1n", "reset_level_xn")
    (folder / "run.log").write_text(log)
    result = post(folder)
    assert result.returncode != 0
    assert "reset_level_1n" in result.stderr


def test_short_run_fails(tmp_path):
    folder = copy_case(tmp_path)
    lines = (folder / "dc_wave.txt").read_text().splitlines()
    (folder / "dc_wave.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert post(folder).returncode != 0


# state difference

def hand_record(errors1, errors2, x=0.25, bits=(1.0, -1.0, 1.0)):
    """States of the ideal loop from zero, each step off by the given errors."""
    v1, v2 = [0.0], [0.0]
    for n, y in enumerate(bits[:-1]):
        v1.append(v1[-1] + 0.25 * (x - y) + errors1[n])
        v2.append(v2[-1] + 0.5 * v1[-2] - 0.5 * y + errors2[n])
    return agreement.Record(v1=np.array(v1), v2=np.array(v2), y=np.array(bits), y_before=-1.0)


@pytest.mark.parametrize("errors1, errors2", [((0.01, -0.03), (0.02, 0.005)),
                                              ((-0.03, 0.01), (0.005, 0.02))])
def test_state_diff_known_answer_in_either_order(errors1, errors2):
    record = hand_record(errors1, errors2)
    assert agreement.state_diff(loop.Parameters(), record, 0.25) == pytest.approx((0.03, 0.02), abs=1e-12)


def test_state_diff_of_the_model_case_is_its_offsets():
    wave = bitstream.read_waveform(CASE / "dc_wave.txt")
    record = agreement.sample(wave, case.VDD, case.FULL_SCALE)
    assert agreement.state_diff(case.PARAMETERS, record, case.X) == pytest.approx((0, 0), abs=1e-12)
    no_offsets = replace(case.PARAMETERS, offset1=0.0, offset2=0.0)
    assert agreement.state_diff(no_offsets, record, case.X) == pytest.approx((0.003, 0.004), abs=1e-9)
    # the Cf term takes the bit of the cycle before, so a bit one cycle off shows
    shifted = agreement.Record(v1=record.v1, v2=record.v2, y=record.y, y_before=-record.y_before)
    assert agreement.state_diff(case.PARAMETERS, shifted, case.X)[1] == pytest.approx(2 * 0.061, abs=1e-9)


@pytest.mark.parametrize("change", [
    dict(v1=np.array([0.0, np.nan, 0.1])),
    dict(v2=np.array([0.0, 0.1])),
    dict(y=np.array([1.0, 0.0, 1.0])),
    dict(y_before=0.0),
    dict(v1=np.array([0.0]), v2=np.array([0.0]), y=np.array([1.0])),
])
def test_garbled_record_fails(change):
    record = replace(hand_record((0.0, 0.0), (0.0, 0.0)), **change)
    with pytest.raises(agreement.AgreementError):
        agreement.state_diff(loop.Parameters(), record, 0.25)


def test_state_diff_needs_a_numeric_input():
    with pytest.raises(agreement.AgreementError):
        agreement.state_diff(loop.Parameters(), hand_record((0.0, 0.0), (0.0, 0.0)), float("nan"))


# state difference on recorded dc runs

RECORDED = {"ss": ROOT / "tests" / "cases" / "dc_states_ss", "ff": ROOT / "tests" / "cases" / "dc_states_ff"}


def recorded_run(corner):
    """Sampled record, input and block-run parameters of a recorded dc run."""
    folder = RECORDED[corner]
    data = np.loadtxt(folder / "states.txt", skiprows=1)
    log = (folder / "run.log").read_text()
    record = agreement.Record(v1=data[:, 0], v2=data[:, 1], y=data[:, 2],
                              y_before=bitstream.read_figure(log, "y_before"))
    parameters = block_runs.parameters(block_runs.read(folder / "blocks"), folder / "blocks", 0.5)
    return record, bitstream.read_figure(log, "vin_x"), parameters


@pytest.mark.parametrize("corner, ones, model, ideal", [
    ("ss", 160, (0.001263, 0.004926), (0.012625, 0.079819)),
    ("ff", 97, (0.002252, 0.022112), (0.008896, 0.080929)),
])
def test_recorded_run_known_answer(corner, ones, model, ideal):
    record, x, parameters = recorded_run(corner)
    assert record.v1.size == 256
    assert np.count_nonzero(record.y > 0) == ones
    assert agreement.state_diff(parameters, record, x) == pytest.approx(model, abs=2e-6)
    assert agreement.state_diff(loop.ideal(parameters), record, x) == pytest.approx(ideal, abs=2e-6)


@pytest.mark.parametrize("corner", RECORDED)
def test_recorded_run_keeps_the_model_within_its_limits(corner):
    record, x, parameters = recorded_run(corner)
    v1, v2 = agreement.state_diff(parameters, record, x)
    assert v1 < agreement.STATE_DIFF_LIMIT[0]
    assert v2 < agreement.STATE_DIFF_LIMIT[1]


def halved_gains(parameters):
    return replace(parameters, gain1=parameters.gain1 / 2, gain2=parameters.gain2 / 2)


# halving both opamp gains moves v2 by 0.001 to 0.003, less than the spread of the model's own
# figure between the recorded runs, so no one limit catches it
HALVED_GAINS_MISS = pytest.mark.xfail(strict=True, reason="within the model's spread between corners")


@pytest.mark.parametrize("corner", RECORDED)
@pytest.mark.parametrize("departure", [
    pytest.param(halved_gains, marks=HALVED_GAINS_MISS),
    lambda p: replace(p, cf_term=0.0),
    lambda p: replace(p, divider=0.0),
    loop.ideal,
], ids=["halved gains", "no Cf term", "no divider", "ideal loop"])
def test_recorded_run_shows_each_departure(corner, departure):
    record, x, parameters = recorded_run(corner)
    v1, v2 = agreement.state_diff(departure(parameters), record, x)
    assert v1 > agreement.STATE_DIFF_LIMIT[0] or v2 > agreement.STATE_DIFF_LIMIT[1]
