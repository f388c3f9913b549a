"""The replay protocol: squash the read after an error, reissue the failed read stretched, then the squashed one."""

from dataclasses import replace

STRETCH = 2.0  # the clock source doubles the period of the reissued read


def insert_replay(cycles, failed):
    """The program after ERR on cycle `failed`, as the replay controller issues it."""
    if not 0 <= failed < len(cycles) - 1:
        raise ValueError(f"cycle {failed} has no following read to squash")
    original, following = cycles[failed], cycles[failed + 1]
    if original.row is None:
        raise ValueError(f"cycle {failed} is not a read")
    reissued = replace(original, period_ns=original.period_ns * STRETCH, squashed=False, replay_of=failed)
    squashed_again = replace(following, squashed=False, replay_of=failed + 1)
    return [*cycles[:failed + 1], replace(following, squashed=True), reissued, squashed_again, *cycles[failed + 2:]]


def squash_tail(cycles, failed):
    """Mark every cycle after `failed` as squashed, for a program whose passes ran out before its replay."""
    return [*cycles[:failed + 1], *(replace(cycle, squashed=True) for cycle in cycles[failed + 1:])]


def squashes_justified(cycles, reads):
    """Whether every squashed cycle follows a read that raised ERR (or left it undecided), as the
    controller would have seen it. A planned squash that no ERR justifies means the plan was wrong."""
    errors = {read.index: read.err for read in reads}
    return all(errors.get(index - 1, 0) != 0 for index, cycle in enumerate(cycles) if cycle.squashed)
