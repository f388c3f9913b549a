import pytest

from nowmask import protocol
from nowmask.program import idle, read
from nowmask.reads import Read


def program():
    return [idle(5.0), read(5.0, 0), read(5.0, 15), read(5.0, 0), read(5.0, 0)]


def shape(cycles):
    return [(c.row, c.period_ns, c.squashed, c.replay_of, c.stretched) for c in cycles]


def test_replay_squashes_two_and_reissues_stretched():
    assert shape(protocol.insert_replay(program(), 2)) == [
        (None, 5.0, False, None, False), (0, 5.0, False, None, False), (15, 5.0, False, None, False),
        (0, 5.0, True, None, False), (0, 5.0, True, None, False),
        (15, 10.0, False, 2, True), (0, 5.0, False, 3, False), (0, 5.0, False, 4, False)]


def test_replay_of_the_last_read_fills_the_slots_with_re_low():
    assert shape(protocol.insert_replay(program(), 4)) == [
        *shape(program()), (None, 5.0, False, None, False), (None, 5.0, False, None, False),
        (0, 10.0, False, 4, True)]
    # one read follows, then one slot with RE low
    replayed = protocol.insert_replay(program(), 3)
    assert shape(replayed)[4:] == [(0, 5.0, True, None, False), (None, 5.0, False, None, False),
                                   (0, 10.0, False, 3, True), (0, 5.0, False, 4, False)]


def test_replay_of_a_reissue_keeps_the_normal_period():
    once = protocol.insert_replay(program(), 2)
    twice = protocol.insert_replay(once, 5)
    assert [c.period_ns for c in twice[5:]] == [10.0, 5.0, 5.0, 10.0, 5.0, 5.0]
    assert twice[8].replay_of == 5 and twice[8].stretched


def test_replay_needs_a_read_that_counts():
    with pytest.raises(ValueError):
        protocol.insert_replay(program(), 0)
    with pytest.raises(ValueError):
        protocol.insert_replay(program(), 5)
    with pytest.raises(ValueError):
        protocol.insert_replay(protocol.insert_replay(program(), 2), 3)


def reads(cycles, errors):
    return [Read(index=k, row=c.row, stored=int(c.row == 0), vdd=1.0, f=1.0, md=0.0, mn=1.0, dout=0.0,
                 err=errors.get(k, 0.0), squashed=c.squashed)
            for k, c in enumerate(cycles) if c.row is not None]


def test_squash_must_follow_an_err_that_the_controller_registers():
    cycles = protocol.insert_replay(program(), 2)
    assert protocol.unjustified_squashes(cycles, reads(cycles, {2: 0.9})) == []
    # mid-rail and low ERR justify nothing: the two squashed cycles and the reissue are flagged
    assert protocol.unjustified_squashes(cycles, reads(cycles, {2: 0.5})) == [3, 4, 5]
    assert protocol.unjustified_squashes(cycles, reads(cycles, {})) == [3, 4, 5]
    # ERR on another read does not justify this replay
    assert protocol.unjustified_squashes(cycles, reads(cycles, {1: 0.9})) == [3, 4, 5]


def test_first_unhandled_error():
    cycles = program()
    assert protocol.first_unhandled_error(cycles, reads(cycles, {})) is None
    assert protocol.first_unhandled_error(cycles, reads(cycles, {3: 0.9, 2: 0.9})) == 2
    assert protocol.first_unhandled_error(cycles, reads(cycles, {4: 0.9})) == 4
    assert protocol.first_unhandled_error(cycles, reads(cycles, {2: 0.7})) is None
    replayed = protocol.insert_replay(cycles, 2)
    assert protocol.first_unhandled_error(replayed, reads(replayed, {2: 0.9})) is None
    # ERR of a squashed read is not acted on
    assert protocol.first_unhandled_error(replayed, reads(replayed, {2: 0.9, 3: 0.9})) is None
    assert protocol.first_unhandled_error(replayed, reads(replayed, {2: 0.9, 6: 0.9})) == 6
