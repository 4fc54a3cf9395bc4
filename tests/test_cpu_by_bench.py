import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_by_bench  # noqa: E402

# a stat line of the shape /proc/PID/stat gives, with a space and a parenthesis in the name
STAT = "4321 (ngspice (x)) S 1 4321 4321 0 -1 4194304 500 0 0 0 {u} {s} {cu} {cs} 20 0 1 0 100 0 0"


def test_cpu_seconds_adds_user_system_and_children():
    line = STAT.format(u=1000, s=200, cu=30, cs=4)
    assert cpu_by_bench.cpu_seconds(line, ticks=100) == pytest.approx(12.34)


def test_cpu_seconds_keeps_user_and_system_apart_from_other_fields():
    assert cpu_by_bench.cpu_seconds(STAT.format(u=100, s=0, cu=0, cs=0), ticks=100) == 1.0
    assert cpu_by_bench.cpu_seconds(STAT.format(u=0, s=100, cu=0, cs=0), ticks=100) == 1.0


@pytest.mark.parametrize("line", ["", "4321 ngspice S 1 2 3", "4321 (ngspice) S 1 2 3"])
def test_garbled_stat_line_fails(line):
    with pytest.raises(ValueError):
        cpu_by_bench.cpu_seconds(line, ticks=100)


def test_run_kind_from_the_deck_path():
    line = "ngspice -b /tmp/clone/build/signoff/modulator/spec/dc/ss_vin_dc_0.25/run.sp"
    assert cpu_by_bench.run_kind(line) == ("modulator", "dc")
    line = "ngspice -b /tmp/clone/build/signoff/integrator1/spec/settle/tt/run.sp"
    assert cpu_by_bench.run_kind(line) == ("integrator1", "settle")
    assert cpu_by_bench.run_kind("ngspice -b /tmp/scratch/deck.sp") is None


def test_run_kind_from_the_folder_of_a_relative_deck():
    folder = "/tmp/clone/build/signoff/modulator/spec/wake/ss/case_a"
    assert cpu_by_bench.run_kind("ngspice -b deck.sp", folder) == ("modulator", "wake")
    folder = "/tmp/clone/build/signoff/modulator/faults/model_slip/run/spec/model/tt/opamp"
    assert cpu_by_bench.run_kind("ngspice -b deck.sp", folder) == ("modulator", "model (fault)")
    assert cpu_by_bench.run_kind("ngspice -b deck.sp", "/tmp/scratch") is None
    # the deck's own path wins over the folder
    line = "ngspice -b /w/build/signoff/modulator/spec/dc/tt_vin_dc_0/run.sp"
    assert cpu_by_bench.run_kind(line, folder) == ("modulator", "dc")


def test_summary_sums_by_configuration_and_bench():
    runs = {
        "1": {"command": "ngspice -b /w/build/signoff/modulator/spec/dc/tt_vin_dc_0/run.sp", "cpu_s": 600.0},
        "2": {"command": "ngspice -b /w/build/signoff/modulator/spec/dc/ss_vin_dc_0/run.sp", "cpu_s": 300.0},
        "3": {"command": "ngspice -b /w/build/signoff/modulator/spec/wake/tt/a.sp", "cpu_s": 120.0},
        "4": {"command": "ngspice -b /w/other.sp", "cpu_s": 6.0},
        "5": {"command": "ngspice -b deck.sp", "cwd": "/w/build/signoff/modulator/spec/wake/ff", "cpu_s": 60.0},
    }
    rows = cpu_by_bench.summary(runs)
    assert rows[("modulator", "dc")] == (2, pytest.approx(15.0))
    assert rows[("modulator", "wake")] == (2, pytest.approx(3.0))
    assert rows[("outside", "ngspice")] == (1, pytest.approx(0.1))


def test_summary_of_no_runs_fails(tmp_path):
    empty = tmp_path / "runs.json"
    empty.write_text("{}")
    with pytest.raises(ValueError):
        cpu_by_bench.main(["summary", str(empty)])
