import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the kit's MOS model covers fingers of 0.15 um to 10 um
MAX_FINGER = 10e-6
# outer and inner diffusion lengths of the kit's PCells
OUTER, INNER = 0.34e-6, 0.38e-6
PARAMETERS = {"w", "l", "ng", "as", "ad", "ps", "pd"}

SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9}


def value(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def transistors(path):
    """Name and parameters of each MOS instance in a netlist."""
    found = []
    for line in path.read_text().splitlines():
        fields = re.split(r"\s\$", line)[0].split()
        models = [index for index, field in enumerate(fields) if field.startswith("sg13_lv_")]
        if line.lstrip().startswith("*") or not models:
            continue

        # a shifted or incomplete line would otherwise drop out of every check below
        if models != [5] or any("=" not in field for field in fields[6:]):
            raise ValueError(f"{path.name}: not four nodes and a model: {line}")
        params = dict(field.split("=", 1) for field in fields[6:])
        missing = PARAMETERS - params.keys()
        if missing:
            raise ValueError(f"{path.name}: {fields[0]} lacks {', '.join(sorted(missing))}")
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


HAND_WRITTEN = [path for path in sorted((ROOT / "circuits").glob("*.spice")) if path.name != "sequencer.spice"]
DECKS = [path for path in sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "model").glob("*.sp"))
         if "sg13_lv_" in path.read_text()]
NETLISTS = HAND_WRITTEN + DECKS
NAMES = [str(path.relative_to(ROOT)) for path in NETLISTS]


def test_garbled_device_line_is_refused(tmp_path):
    deck = tmp_path / "garbled.spice"
    deck.write_text("xpq q s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ps=9.36u pd=4.76u\n")
    with pytest.raises(ValueError, match="lacks ad"):
        transistors(deck)
    deck.write_text("xpq q s vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u\n")
    with pytest.raises(ValueError, match="four nodes"):
        transistors(deck)


@pytest.mark.parametrize("path", NETLISTS, ids=NAMES)
def test_fingers_within_the_model(path):
    for name, params in transistors(path):
        assert params["w"] / params["ng"] <= MAX_FINGER * 1.0001, name


@pytest.mark.parametrize("path", NETLISTS, ids=NAMES)
def test_junctions_as_drawn(path):
    for device, params in transistors(path):
        drawn = junctions(params["w"], params["ng"])
        for key in drawn:
            assert params[key] == pytest.approx(drawn[key], rel=0.01), (device, key)
