from pathlib import Path

import gen_pattern

ROOT = Path(__file__).resolve().parent.parent


# COMMITTED DECKS
def test_committed_decks_are_the_generators():
    cycles = gen_pattern.schedule()
    assert (ROOT / "benches" / "pattern.sp").read_text() == gen_pattern.deck(cycles)
    assert (ROOT / "benches" / "pattern_ra.sp").read_text() == gen_pattern.deck(cycles, underdrive=True)


# UNDERDRIVE DECK
def test_plain_deck_ties_ra_low():
    text = gen_pattern.deck(gen_pattern.schedule())
    assert "trim_code.inc" in text and "trim_code_ra.inc" not in text
    assert "VRAPIN" not in text
    macro = next(line for line in text.splitlines() if line.startswith("XM "))
    assert macro.split()[17] == "0"


def test_underdrive_deck_drives_ra_and_takes_its_own_code():
    text = gen_pattern.deck(gen_pattern.schedule(), underdrive=True)
    lines = text.splitlines()
    assert ".include $ROOT/benches/trim_code_ra.inc" in lines
    assert "VRAPIN rapins 0 {vdd}" in lines and "RRAPIN rapins rapin 200" in lines
    macro = next(line for line in lines if line.startswith("XM "))
    assert macro.split()[17] == "rapin"
    assert macro.split()[18:23] == ["0"] * 5


def test_underdrive_changes_nothing_else():
    cycles = gen_pattern.schedule()
    plain, underdrive = gen_pattern.deck(cycles), gen_pattern.deck(cycles, underdrive=True)
    extra = [line for line in underdrive.splitlines() if line not in plain.splitlines()]
    missing = [line for line in plain.splitlines() if line not in underdrive.splitlines()]
    assert len(extra) == 7 and len(missing) == 6
    assert ".option method=gear reltol=5e-4 klu" in extra
    assert ".option method=gear reltol=7e-4 klu" in missing
