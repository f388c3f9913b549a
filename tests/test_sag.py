import io
import re
from pathlib import Path

import pytest

from nowmask import sag
from nowmask.reads import Read, accepted
from nowmask.spice import CRITICAL_ROW, DETECTION, Run, deck


def points(text):
    values = re.fullmatch(r"PWL\((.*)\)", text).group(1).split()
    return [(float(time.rstrip("n")), float(volts)) for time, volts in zip(values[::2], values[1::2])]


def test_supply_falls_over_the_first_reads_low_half():
    # first rising edge at 1 ns, so the first read (cycle 1) falls at 4 ns and the next cycle rises at 5 ns
    cycles = sag.program(2.0)
    shape = points(sag.supply(cycles, 1.2, 1.05))
    assert shape[:3] == [(0.0, 1.2), (4.0, 1.2), (5.0, 1.05)]
    assert shape[-1] == (14.3, 1.05)  # 0.3 ns past the trailing cycle's fall


@pytest.mark.parametrize("level", [0.85, 1.25, float("nan")])
def test_supply_outside_the_range_fails(level):
    with pytest.raises(ValueError):
        sag.supply(sag.program(2.0), 1.2, level)


def test_supply_without_a_read_fails():
    with pytest.raises(ValueError):
        sag.supply([sag.idle(2.0)], 1.2, 1.0)


def test_deck_takes_the_sagged_supply(port_files):
    cycles = sag.program(2.0)
    text = deck(cycles, DETECTION, 1.2, *port_files, "out.txt", supply=sag.supply(cycles, 1.2, 1.0))
    assert "Vdd vdd 0 PWL(0 1.2 4.0000n 1.2 5.0000n 1 " in text
    assert "Vdd vdd 0 1.2\n" in deck(cycles, DETECTION, 1.2, *port_files, "out.txt")


def test_program_has_two_critical_reads_between_one_reads():
    rows = [cycle.row for cycle in sag.program(2.0)]
    assert rows[0] is None and rows.count(CRITICAL_ROW) == 2
    assert all(rows[index - 1] != CRITICAL_ROW and rows[index + 1] != CRITICAL_ROW
               for index, row in enumerate(rows) if row == CRITICAL_ROW)


def test_sag_percent():
    assert sag.sag_percent(1.2, 1.02) == pytest.approx(15.0)
    assert sag.sag_percent(1.0, 0.96) == pytest.approx(4.0)


# SEARCH
def outcomes(boundary):
    return lambda level: sag.Outcome(0 if level >= boundary else 2)


def test_search_finds_a_known_boundary():
    found = sag.lowest_clean_level(outcomes(1.03), 1.2)
    step = 0.3 / 2 ** sag.STEPS
    assert 1.03 <= found.clean_v < 1.03 + step
    assert found.failing_v == pytest.approx(found.clean_v - step) and found.failing.missed == 2


def test_search_of_a_clean_range_stops_at_its_end():
    found = sag.lowest_clean_level(outcomes(0.5), 1.0)
    assert found.clean_v == sag.LOWEST_VDD and found.failing_v is None


def test_search_on_a_supply_that_misses_unsagged_fails():
    with pytest.raises(RuntimeError):
        sag.lowest_clean_level(outcomes(1.3), 1.2)


def test_stuck_replays_count_as_not_clean():
    found = sag.lowest_clean_level(lambda level: sag.Outcome(0 if level > 1.1 else None), 1.2)
    assert 1.1 < found.clean_v and found.failing.missed is None and not found.failing.clean


# JUDGE
def fake_port(silent=None, stuck=False):
    """The critical reads raise ERR while the supply sags below 1.1 V, except the one numbered `silent`
    (0 or 1, in program order), which then returns 1 with ERR low. Stretched replays read right, or with
    `stuck` raise ERR again."""

    def simulate(bench, cycles, name, start=DETECTION, stored=None):
        reads, critical = [], 0
        for index, cycle in enumerate(cycles):
            if cycle.row is None:
                continue
            zero = cycle.row == CRITICAL_ROW
            number = None
            if zero and not cycle.squashed and not cycle.stretched:
                number, critical = critical, critical + 1
            late = zero and bench.level < 1.1 and (not cycle.stretched or stuck)
            silent_read = late and number is not None and number == silent
            level = bench.level
            reads.append(Read(index=index, row=cycle.row, stored=int(not zero), vdd=level,
                              f=0.0 if late else level * zero, md=0.0 if late else level * zero,
                              mn=level if late else level * (not zero), dout=level if (silent_read or not zero) else 0.0,
                              err=level if late and not silent_read else 0.0, squashed=cycle.squashed))
        return None, accepted(reads)

    return simulate


def judge(level):
    return sag.judge(Run(folder=Path(".")), 1.2, io.StringIO(), 2.0, level)


@pytest.mark.parametrize("silent", [0, 1])
def test_a_silent_read_is_missed_in_either_place(monkeypatch, silent):
    monkeypatch.setattr(sag.SaggedBench, "simulate", fake_port(silent))
    assert judge(1.0).missed == 1
    assert judge(1.15).missed == 0


def test_detected_reads_with_their_replays_are_clean(monkeypatch):
    monkeypatch.setattr(sag.SaggedBench, "simulate", fake_port())
    outcome = judge(1.0)
    assert outcome.clean and sum(read.squashed for read in outcome.reads) == 3


def test_replays_that_keep_raising_err_are_not_clean(monkeypatch):
    monkeypatch.setattr(sag.SaggedBench, "simulate", fake_port(stuck=True))
    outcome = judge(1.0)
    assert outcome.missed is None and not outcome.clean


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        sag.main()
