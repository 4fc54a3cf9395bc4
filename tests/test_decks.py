import re
from pathlib import Path

import pytest

from model import blocks

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def wrdata_digits(text):
    """numdgt in force at each wrdata line of a deck's control section, None where unset."""
    digits, found = None, []
    for line in text.splitlines():
        setting = re.match(r"\s*set\s+numdgt\s*=\s*(\d+)", line, flags=re.IGNORECASE)
        if setting:
            digits = int(setting.group(1))
        elif re.match(r"\s*wrdata\b", line, flags=re.IGNORECASE):
            found.append(digits)
    return found


def test_known_decks():
    assert wrdata_digits("tran 1n 1u\nwrdata a.txt v(a)\n") == [None]
    assert wrdata_digits("set numdgt=15\nwrdata a.txt v(a)\nset numdgt=6\nwrdata b v(b)\n") == [15, 6]


# every deck that writes a waveform, so that a new one is held to the same resolution
WAVEFORM_DECKS = sorted(p.name for p in BENCHES.glob("*.sp") if wrdata_digits(p.read_text()))


def test_waveform_decks_are_found():
    assert {"dc.sp", "dc_after_sleep.sp", "wake.sp"} <= set(WAVEFORM_DECKS)


@pytest.mark.parametrize("deck", WAVEFORM_DECKS)
def test_waveform_time_resolves_the_steps_after_a_breakpoint(deck):
    # 11 digits printed femtosecond steps at 36 us as the same time; 15 resolve 1e-19 s at 64 us
    digits = wrdata_digits((BENCHES / deck).read_text())
    assert all(d is not None and d >= 15 for d in digits)


CIRCUITS = BENCHES.parent / "circuits"
LINE_DEVICES = ("xdb", "xbm", "xbn1", "xbn2", "xbd")


def bench_line(path, integrator):
    """The model and sizes of a bench's copy of an integrator's line, in the order of LINE_DEVICES."""
    names = [f"xdb{integrator}", f"xbm{integrator}", f"xbn1{integrator}", f"xbn2{integrator}",
             f"xl{integrator}"]
    found = blocks._instances(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise KeyError(f"no {', '.join(missing)}")
    return [found[name] for name in names]


def circuit_line(integrator):
    found = blocks._instances(CIRCUITS / f"integrator{integrator}.spice")
    return [found[name] for name in LINE_DEVICES]


def test_bench_line_reads_a_known_case(tmp_path):
    text = ("xdb1 a a vdd vdd sg13_lv_pmos w=2u l=0.5u\nxbm1 b a vdd vdd sg13_lv_pmos w=8u l=0.5u\n"
            "xbn11 b b 0 0 sg13_lv_nmos w=4u l=1u\nxbn21 c b 0 0 sg13_lv_nmos w=4u l=1u\n"
            "xl1 c c vdd vdd sg13_lv_pmos w=8u l=0.5u\n")
    deck = tmp_path / "line.sp"
    deck.write_text(text)
    assert bench_line(deck, 1)[1] == ("sg13_lv_pmos", {"w": "8u", "l": "0.5u"})
    deck.write_text(text.replace("xbm1", "xbmx"))
    with pytest.raises(KeyError):
        bench_line(deck, 1)


@pytest.mark.parametrize("deck", ["stability.sp", "model/opamp.sp", "model/noise.sp"])
@pytest.mark.parametrize("integrator", [1, 2])
def test_bench_lines_copy_the_integrators(deck, integrator):
    # the opamp benches build each line from the bias block as the integrator does
    text = (BENCHES / deck).read_text()
    assert re.search(r"^xbias \S+ ia1 ia2 ", text, flags=re.MULTILINE)
    assert bench_line(BENCHES / deck, integrator) == circuit_line(integrator)


@pytest.mark.parametrize("deck", ["settle.sp", "comparator.sp", "comparator_offset.sp", "phases.sp",
                                  "stability.sp", "model/opamp.sp", "model/noise.sp", "model/phases.sp",
                                  "model/settle.sp"])
def test_block_benches_take_the_bias_block(deck):
    netlist = (BENCHES / deck).read_text().split(".control")[0]
    assert re.search(r"^xbias\w* .* bias$", netlist, flags=re.MULTILINE)
    # no ideal current source feeds a bias port
    assert not re.search(r"^i\w+ ", netlist, flags=re.MULTILINE)
