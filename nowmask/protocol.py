"""The replay protocol of the controller, applied to a read program."""

from dataclasses import replace

from .program import idle

STRETCH = 2.0  # the clock source doubles the period of the reissued read
IN_FLIGHT = 2  # reads issued after read n before ERR(n) is registered at the falling edge of cycle n+1


def insert_replay(cycles, failed):
    """The program after ERR on cycle `failed`: the next two slots are squashed, the failed read is reissued
    in a stretched cycle, then the squashed reads follow at the normal period. Slots past the end of the
    program are cycles with RE low, so an error on the last reads is still handled."""
    if not 0 <= failed < len(cycles):
        raise ValueError(f"cycle {failed} is outside the program")
    original = cycles[failed]
    if original.row is None or original.squashed:
        raise ValueError(f"cycle {failed} is not a read that the controller accepts")
    period = original.period_ns / STRETCH if original.stretched else original.period_ns

    issued = list(cycles[failed + 1:failed + 1 + IN_FLIGHT])
    issued += [idle(period) for _ in range(IN_FLIGHT - len(issued))]
    squashed = [replace(cycle, squashed=True) if cycle.row is not None else cycle for cycle in issued]
    reissued = replace(original, period_ns=period * STRETCH, squashed=False, replay_of=failed, stretched=True)
    again = [replace(cycle, period_ns=period, squashed=False, replay_of=failed + 1 + slot, stretched=False)
             for slot, cycle in enumerate(issued) if cycle.row is not None]
    return [*cycles[:failed + 1], *squashed, reissued, *again, *cycles[failed + 1 + IN_FLIGHT:]]


def replayed(cycles, index):
    return any(cycle.stretched and cycle.replay_of == index for cycle in cycles)


def unjustified_squashes(cycles, reads):
    """Cycles squashed or reissued without a registered ERR (above the controller's level) on the read
    that the replay belongs to."""
    high = {read.index for read in reads if read.err_high and not read.squashed}
    wrong = [index for index, cycle in enumerate(cycles) if cycle.stretched and cycle.replay_of not in high]
    for index, cycle in enumerate(cycles):
        if cycle.squashed and not any(index - back in high and replayed(cycles, index - back)
                                      for back in range(1, IN_FLIGHT + 1)):
            wrong.append(index)
    return sorted(wrong)


def first_unhandled_error(cycles, reads):
    """Cycle of the first counted read whose ERR the controller registers and that is not replayed, or None."""
    for read in reads:
        if read.err_high and not read.squashed and not replayed(cycles, read.index):
            return read.index
    return None
