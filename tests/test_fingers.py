import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the kit's MOS model covers fingers of 0.15 um to 10 um
MAX_FINGER = 10e-6
# outer and inner diffusion lengths of the kit's PCells
OUTER, INNER = 0.34e-6, 0.38e-6
FIRST_INTEGRATOR = ["integrator1.spice", "opamp_half.spice", "reset_network.spice", "dac_branch.spice"]

SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9}


def value(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def transistors(path):
    """Name and parameters of each MOS instance in a netlist."""
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("*") or len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            continue
        params = dict(field.split("=") for field in fields[6:] if "=" in field)
        found.append((fields[0], {key: value(text) if key != "ng" else int(text) for key, text in params.items()}))
    return found


def junctions(w, ng):
    """Source and drain area and perimeter of a drawn device, as the kit's model card computes them."""
    finger = w / ng
    if ng % 2:
        area = finger * (OUTER + (ng - 1) / 2 * INNER)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + OUTER + (ng - 1) / 2 * INNER)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {"as": finger * (2 * OUTER + (ng - 2) / 2 * INNER), "ad": finger * INNER / 2 * ng,
            "ps": 2 * (finger * (2 + (ng - 2) / 2) + 2 * OUTER + (ng - 2) / 2 * INNER),
            "pd": (finger + INNER) * ng}


def test_junctions_known_answer():
    # the output pmos in eight fingers, as its extraction sums them
    drawn = junctions(80e-6, 8)
    assert drawn["as"] == pytest.approx(18.2e-12)
    assert drawn["ad"] == pytest.approx(15.2e-12)
    assert drawn["ps"] == pytest.approx(103.64e-6)
    assert drawn["pd"] == pytest.approx(83.04e-6)
    assert junctions(4e-6, 1) == pytest.approx({"as": 1.36e-12, "ad": 1.36e-12, "ps": 8.68e-6, "pd": 8.68e-6})


NETLISTS = sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp"))


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_fingers_within_the_model(path):
    for name, params in transistors(path):
        assert params["w"] / params.get("ng", 1) <= MAX_FINGER * 1.0001, name


@pytest.mark.parametrize("name", FIRST_INTEGRATOR)
def test_first_integrator_junctions_as_drawn(name):
    for device, params in transistors(ROOT / "circuits" / name):
        drawn = junctions(params["w"], params["ng"])
        for key in drawn:
            assert params[key] == pytest.approx(drawn[key], rel=0.01), (device, key)
