"""Read programs for the transistor benches: cycles, clock edges, stimulus and sample times."""

from dataclasses import dataclass, replace

# INTERFACE TIMING
ADDRESS_DELAY_NS = 0.1  # A, RE and write data change this long after the falling edge of the previous cycle
EDGE_NS = 0.05  # ideal source edge, sharpened by the kit buffer after it
START_NS = 1.0  # first rising edge
WRITE_MARGIN_NS = 0.5  # WWL rises this long after the rising edge and falls this long before the falling edge
ROWS = 16


@dataclass(frozen=True)
class Cycle:
    period_ns: float
    row: int | None  # None is a cycle with RE low
    squashed: bool = False
    replay_of: int | None = None  # index of the cycle whose read this one reissues
    stretched: bool = False  # a reissue in a cycle of STRETCH times the period
    write: tuple | None = None  # (row, bit) or (rows, bit) written in this cycle's high half by the bench


def read(period_ns, row):
    return Cycle(period_ns, row)


def idle(period_ns, write=None):
    return Cycle(period_ns, None, write=write)


def with_period(cycles, period_ns):
    """The same reads at another period; stretched cycles keep their ratio."""
    base = cycles[0].period_ns
    return [replace(cycle, period_ns=cycle.period_ns * period_ns / base) for cycle in cycles]


def written_rows(write):
    rows = write[0]
    return (rows,) if isinstance(rows, int) else tuple(rows)


def closing_period(cycles):
    """Period of the trailing cycle that closes the last window: that of the last cycle in normal time, so
    a program that starts with long write cycles still closes its reads at their own period."""
    normal = [cycle.period_ns for cycle in cycles if not cycle.stretched]
    return normal[-1] if normal else cycles[0].period_ns


@dataclass(frozen=True)
class Edges:
    rise: tuple
    fall: tuple
    end_ns: float


def edges(cycles):
    """Rising and falling edge of every cycle, plus a trailing cycle that closes the last window."""
    if not cycles:
        raise ValueError("empty program")
    rise, fall = [], []
    time = START_NS
    periods = [cycle.period_ns for cycle in cycles] + [closing_period(cycles)]
    for period in periods:
        if not period > 0:
            raise ValueError(f"period {period} ns is not positive")
        rise.append(time)
        fall.append(time + period / 2)
        time += period
    return Edges(tuple(rise), tuple(fall), fall[-1] + 0.3)


def _level(bit, vdd):
    if isinstance(vdd, str):
        return vdd if bit else "0"
    return f"{bit * vdd:.6g}"


def _pwl(points, vdd):
    return " ".join(f"{time:.4f}n {_level(bit, vdd)}" for time, bit in points)


def _steps(levels, times):
    """Corners of a logic signal that takes levels[k] from times[k] on, with EDGE_NS edges."""
    points = [(0.0, levels[0])]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points += [(time, previous), (time + EDGE_NS, level)]
    return points


def stimulus(cycles, vdd, setup_ns=None):
    """Ideal PWL sources: clk_src, re_src and a0_src..a3_src, and for a program with writes also
    wbl_src, wblb_src and wwl0_src..wwl15_src. vdd is a number or a SPICE expression such as {vdd}.
    A and RE change at the earliest time the interface allows, or with setup_ns at the latest: that long
    before the rising edge of their cycle, but never before the earliest."""
    timing = edges(cycles)
    clock = [(0.0, 0)]
    for rise, fall in zip(timing.rise, timing.fall):
        clock += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]

    # A and RE of cycle k settle after the falling edge of cycle k-1; the trailing cycle has RE low
    change = [0.0] + [fall + ADDRESS_DELAY_NS for fall in timing.fall[:-1]]
    if setup_ns is not None:
        change = [change[0]] + [max(early, rise - setup_ns) for early, rise in zip(change[1:], timing.rise[1:])]
    rows = [cycle.row for cycle in cycles] + [None]
    enable = [0 if row is None else 1 for row in rows]
    address = []
    last = 0
    for row in rows:
        last = last if row is None else row
        address.append(last)

    lines = [f"Vclk clk_src 0 PWL({_pwl(clock, vdd)})", f"Vre re_src 0 PWL({_pwl(_steps(enable, change), vdd)})"]
    for bit in range(4):
        levels = [(value >> bit) & 1 for value in address]
        lines.append(f"Va{bit} a{bit}_src 0 PWL({_pwl(_steps(levels, change), vdd)})")

    if any(cycle.write for cycle in cycles):
        # write data settles with the address, WWL pulses inside the following high half
        data, last = [], 1
        for cycle in cycles + [idle(cycles[-1].period_ns)]:
            last = cycle.write[1] if cycle.write else last
            data.append(last)
        lines.append(f"Vwbl wbl_src 0 PWL({_pwl(_steps(data, change), vdd)})")
        lines.append(f"Vwblb wblb_src 0 PWL({_pwl(_steps([1 - bit for bit in data], change), vdd)})")
        for row in range(ROWS):
            points = [(0.0, 0)]
            for index, cycle in enumerate(cycles):
                if cycle.write and row in written_rows(cycle.write):
                    start = timing.rise[index] + WRITE_MARGIN_NS
                    stop = timing.fall[index] - WRITE_MARGIN_NS
                    points += [(start, 0), (start + EDGE_NS, 1), (stop, 1), (stop + EDGE_NS, 0)]
            lines.append(f"Vwwl{row} wwl{row}_src 0 PWL({_pwl(points, vdd)})")
    return "\n".join(lines), timing
