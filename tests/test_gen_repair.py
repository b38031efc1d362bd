import subprocess
import sys
from pathlib import Path

import gen_repair

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "gen_repair.py"
DECK = ROOT / "benches" / "repair.sp"


def reads():
    return gen_repair.expected_reads(gen_repair.schedule())


# KNOWN ANSWERS
# Cycle 1 reads the stuck cell with REDEN low: the intended 0 comes back as 1. Cycle 7 reads it
# from the spare after the repaired write of 0, and cycle 8 reads way 3 of the same row, written 1.

def test_stuck_read_with_repair_off():
    off = [(cycle, intended, returned) for cycle, intended, returned, enable in reads() if not enable]
    assert off == [(1, 0, 1)]


def test_repaired_reads_return_the_written_data():
    on = [(cycle, intended, returned) for cycle, intended, returned, enable in reads() if enable]
    assert len(on) == 7
    assert all(intended == returned for _, intended, returned in on)
    assert (7, 0, 0) in on and (8, 1, 1) in on


def test_reads_move_q():
    """Each read but one returns the opposite of the one before, so a read that never happens is
    seen. Cycle 14 repeats 0 on purpose: the slice's own sense amplifier reads the stuck 1 there,
    and the spare's 0 must win."""
    found = reads()
    moves = [second[0] for first, second in zip(found, found[1:]) if first[2] != second[2]]
    assert [cycle for cycle, *_ in found[1:] if cycle not in moves] == [14]


def test_spare_is_not_written_off_its_way():
    """The write to way 3 of the stuck row must leave the spare's 0, which cycle 9 reads."""
    cycles = gen_repair.schedule()
    assert cycles[5][:3] == ("write", 15, 3) and cycles[5][3] == 1
    assert (9, 0, 0, 1) in reads()


def test_reden_changes_only_in_an_idle_cycle():
    cycles = gen_repair.schedule()
    for before, after in zip(cycles, cycles[1:]):
        if before[4] != after[4]:
            assert before[0] == "idle"


def test_other_data_bits_oppose_the_slice():
    levels = gen_repair.pin_levels("write", 4, 2, 1, 1)
    assert levels["D1"] == 1 and levels["D0"] == levels["D2"] == levels["D3"] == 0
    assert [levels[f"A{index}"] for index in range(5, -1, -1)] == [0, 1, 0, 0, 1, 0]


def test_deck_is_current():
    output = subprocess.run([sys.executable, str(SCRIPT), "/dev/stdout"], capture_output=True, text=True,
                            check=True).stdout
    assert output == DECK.read_text()
