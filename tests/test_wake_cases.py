import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wake_cases  # noqa: E402


class Done:
    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status


def test_deck_sets_each_case_and_inlines_the_stand_in():
    first = wake_cases.deck_text(1, "/h.spice", "/n.spice")
    second = wake_cases.deck_text(2, "/h.spice", "/n.spice")
    assert ".include /h.spice\n.include /n.spice\n" in first
    assert ".param wake_vf0=0.0 wake_ten=300n" in first
    assert ".param wake_vf0=1.0 wake_ten=397.66n" in second
    assert "$ROOT" not in first
    assert str(wake_cases.ROOT / "build" / "sequencer" / "sequencer_cosim.vvp") in first
    assert ".include benches/sequencer_cosim.spice" not in first


@pytest.mark.parametrize("log, status", [
    ("vdd_v = 1.2\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n", 0),
    ("vdd_v = 1.2\n", 1),
    ("Error: unknown subckt: modulator\nvdd_v = 1.2\n", 0),
])
def test_failed_run_fails(tmp_path, log, status):
    (tmp_path / "case1").mkdir()
    (tmp_path / "case1" / "run.log").write_text(log)
    with pytest.raises(wake_cases.block_runs.RunError):
        wake_cases.finish(1, Done(status), tmp_path)


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "case2").mkdir()
    (tmp_path / "case2" / "run.log").write_text("vdd_v = 1.2\n")
    with pytest.raises(OSError):
        wake_cases.finish(2, Done(0), tmp_path)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(wake_cases.CaseError):
        wake_cases.main()
