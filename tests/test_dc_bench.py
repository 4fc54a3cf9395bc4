import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402
import dc_bench  # noqa: E402


def test_deck_takes_signoffs_header_and_the_projects_includes():
    text = dc_bench.deck_text("/h.spice", "/n.spice")
    assert text.startswith("* dc run\n.include /h.spice\n.include /n.spice\n")
    assert "xdut inp inn vrefp vrefn clk en rst_n dout ready vdd 0 modulator" in text
    assert f".include {ROOT / 'circuits' / 'modulator.spice'}\n" in text
    assert f".include {ROOT / 'benches' / 'step_guide.spice'}\n" in text
    assert "$ROOT" not in text
    assert f"{ROOT}/build/sequencer/sequencer_cosim.vvp" in text
    # every include is absolute, because ngspice runs in the run folder
    assert all(path.startswith("/") for path in re.findall(r"^\.include\s+(\S+)", text, flags=re.M))
    assert "wrdata dc_wave.txt" in text


def test_control_can_be_replaced():
    text = dc_bench.deck_text("/h.spice", "/n.spice", "* other", ".control\nop\n.endc\n.end\n")
    assert text.startswith("* other\n")
    assert text.count(".control") == 1
    assert "wrdata" not in text


class Done:
    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status


def test_finished_run_gives_its_log(tmp_path):
    (tmp_path / "run.log").write_text("vdd_v = 1.2\n")
    assert block_runs.finish("dc", Done(0), tmp_path) == "vdd_v = 1.2\n"


@pytest.mark.parametrize("log, status", [
    ("vdd_v = 1.2\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n", 0),
    ("vdd_v = 1.2\n", 1),
    ("Error: unknown subckt: modulator\nvdd_v = 1.2\n", 0),
    ("simulation(s) aborted\n", 0),
])
def test_failed_run_fails(tmp_path, log, status):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(block_runs.RunError):
        block_runs.finish("dc", Done(status), tmp_path)


@pytest.mark.parametrize("bench", ["dc_bench.py", "model_bench.py"])
def test_bench_fails_without_its_run_folder(bench):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch, failing_ngspice):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(block_runs.RunError):
        dc_bench.main()
