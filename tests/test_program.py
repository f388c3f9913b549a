import re

import pytest

from nowmask import protocol
from nowmask.program import ADDRESS_DELAY_NS, START_NS, edges, idle, read, stimulus, with_period


def test_edges_of_a_stretched_cycle():
    cycles = [idle(4.0), read(4.0, 15), read(8.0, 15)]
    timing = edges(cycles)
    assert timing.rise == (START_NS, START_NS + 4, START_NS + 8, START_NS + 16)
    assert timing.fall == (START_NS + 2, START_NS + 6, START_NS + 12, START_NS + 18)


def test_bad_period_fails():
    with pytest.raises(ValueError):
        edges([read(0.0, 1)])
    with pytest.raises(ValueError):
        edges([])


def test_with_period_keeps_stretch():
    cycles = [read(10.0, 0), read(20.0, 15)]
    assert [c.period_ns for c in with_period(cycles, 5.0)] == [5.0, 10.0]


def corners(line):
    return [(float(t), v) for t, v in re.findall(r"([\d.]+)n ([^\s)]+)", line)]


def test_address_changes_after_the_falling_edge():
    cycles = [idle(10.0), read(10.0, 15), read(10.0, 0)]
    sources, timing = stimulus(cycles, 1.2)
    a0 = next(line for line in sources.split("\n") if line.startswith("Va0"))
    points = corners(a0)
    # A0 rises for row 15 after the falling edge of cycle 0 and falls for row 0 after that of cycle 1
    assert points[1] == (timing.fall[0] + ADDRESS_DELAY_NS, "0")
    assert points[2][1] == "1.2"
    assert points[3] == (timing.fall[1] + ADDRESS_DELAY_NS, "1.2")
    re_line = next(line for line in sources.split("\n") if line.startswith("Vre"))
    # RE low in cycle 0 and in the trailing cycle
    assert [v for _, v in corners(re_line)] == ["0", "0", "1.2", "1.2", "0"]


def test_symbolic_supply():
    sources, _ = stimulus([idle(10.0), read(10.0, 3)], "{vdd}")
    assert "{vdd}" in sources and "1.2" not in sources


def test_write_pulses_sit_in_the_high_half():
    cycles = [idle(10.0, write=(5, 1)), read(10.0, 5)]
    sources, timing = stimulus(cycles, 1.0)
    wwl5 = next(line for line in sources.split("\n") if line.startswith("Vwwl5 "))
    points = corners(wwl5)
    assert timing.rise[0] < points[1][0] and points[-1][0] < timing.fall[0]
    wwl4 = next(line for line in sources.split("\n") if line.startswith("Vwwl4 "))
    assert len(corners(wwl4)) == 1


def test_replay_inserts_squash_stretch_and_reissue():
    cycles = [idle(5.0), read(5.0, 0), read(5.0, 15), read(5.0, 0), read(5.0, 0)]
    replayed = protocol.insert_replay(cycles, 2)
    assert [(c.row, c.period_ns, c.squashed, c.replay_of) for c in replayed] == [
        (None, 5.0, False, None), (0, 5.0, False, None), (15, 5.0, False, None),
        (0, 5.0, True, None), (15, 10.0, False, 2), (0, 5.0, False, 3), (0, 5.0, False, None)]


def test_replay_needs_a_following_read():
    cycles = [idle(5.0), read(5.0, 15)]
    with pytest.raises(ValueError):
        protocol.insert_replay(cycles, 1)
    with pytest.raises(ValueError):
        protocol.insert_replay(cycles + [read(5.0, 0)], 0)


def test_latest_address_change_before_the_rising_edge():
    cycles = [idle(10.0), read(10.0, 15), read(2.0, 0)]
    sources, timing = stimulus(cycles, 1.2, setup_ns=0.8)
    a0 = next(line for line in sources.split("\n") if line.startswith("Va0"))
    points = corners(a0)
    # row 15 settles 0.8 ns before rising edge 1; row 0 cannot change before falling edge 1 + 0.1 ns
    assert points[1][0] == pytest.approx(timing.rise[1] - 0.8)
    assert points[3][0] == pytest.approx(max(timing.fall[1] + ADDRESS_DELAY_NS, timing.rise[2] - 0.8))


def test_squash_must_follow_an_error():
    from nowmask.reads import Read

    cycles = protocol.insert_replay([idle(5.0), read(5.0, 0), read(5.0, 15), read(5.0, 0), read(5.0, 0)], 2)

    def reads(err_on_critical):
        return [Read(index=2, row=15, stored=0, decision=1, dout=1, err=err_on_critical, squashed=False),
                Read(index=3, row=0, stored=1, decision=0, dout=0, err=0, squashed=True)]

    assert protocol.squashes_justified(cycles, reads(1))
    assert protocol.squashes_justified(cycles, reads(None))
    assert not protocol.squashes_justified(cycles, reads(0))
