import re
from pathlib import Path

import pytest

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
