import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

DECKS = ROOT / "benches" / "model"
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|Unable to open", re.M)


class RunError(RuntimeError):
    pass


def start(folder, log_name="run.log"):
    """ngspice on folder/deck.sp in the background, its output in log_name."""
    with open(folder / log_name, "w") as log:
        return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(name, process, folder, log_name="run.log"):
    """The log of a run from start(), or RunError when ngspice failed."""
    status = process.wait()
    text = (folder / log_name).read_text(errors="replace")
    failure = FAILED.search(text)
    if status != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {status}"
        raise RunError(f"{name}: ngspice failed ({reason}); see {folder / log_name}")
    return text


def simulate(name, deck, run_dir, header, netlist, extra=""):
    """One block run in its own folder; its log, or RunError when ngspice fails."""
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    body = deck.read_text().split("\n", 1)[1]
    (folder / "deck.sp").write_text(f"* model block run {name}\n.include {header}\n.include {netlist}\n"
                                    f"{extra}{body}")
    return finish(name, start(folder), folder)


def run(run_dir, header, netlist, noise=True):
    """The model's block runs at the corner of the header, in folders under run_dir.

    The settle run takes its window from the shortest p2 of the phases run, and the opamp and
    noise runs take each integrator's output common mode from the settle run. Returns the logs
    by name; without noise the noise run is left out."""
    logs = {"offset": simulate("offset", ROOT / "benches" / "comparator_offset.sp", run_dir, header, netlist)}
    logs["phases"] = simulate("phases", DECKS / "phases.sp", run_dir, header, netlist)

    p2_ns = blocks.figure(logs["phases"], "p2_width_ns")
    logs["settle"] = simulate("settle", DECKS / "settle.sp", run_dir, header, netlist,
                              f".param p2_window={p2_ns:.4f}n\n"
                              f".include {ROOT / 'circuits' / 'integrator2.spice'}\n")

    levels = (f".param cm1={blocks.figure(logs['settle'], 'out_cm1_v'):.4f} "
              f"cm2={blocks.figure(logs['settle'], 'out_cm2_v'):.4f}\n")
    logs["opamp"] = simulate("opamp", DECKS / "opamp.sp", run_dir, header, netlist, levels)
    if noise:
        logs["noise"] = simulate("noise", DECKS / "noise.sp", run_dir, header, netlist, levels)
    return logs


def read(run_dir, names=("offset", "settle", "opamp")):
    """The logs that run() left under run_dir, by name: those that the parameters take."""
    logs = {}
    for name in names:
        path = run_dir / name / "run.log"
        if not path.is_file():
            raise RunError(f"no block run {name} in {run_dir}")
        logs[name] = path.read_text(errors="replace")
    return logs


def parameters(logs, run_dir, full_scale_v, temperature_c=None):
    """Loop parameters from the logs of run(); noise off where the noise run was left out."""
    if "noise" in logs:
        noise_a1, noise_a2 = run_dir / "noise" / "noise_a1.txt", run_dir / "noise" / "noise_a2.txt"
    else:
        noise_a1 = noise_a2 = None
    return blocks.parameters(logs["opamp"], run_dir / "opamp" / "gain.txt", noise_a1, noise_a2,
                             logs["settle"], logs["offset"], ROOT / "circuits", temperature_c, full_scale_v)
