import re
from dataclasses import replace

import pytest

from nowmask.program import ADDRESS_DELAY_NS, START_NS, edges, idle, read, stimulus, with_period


def test_edges_of_a_stretched_cycle():
    cycles = [idle(4.0), read(4.0, 15), replace(read(8.0, 15), stretched=True)]
    timing = edges(cycles)
    assert timing.rise == (START_NS, START_NS + 4, START_NS + 8, START_NS + 16)
    assert timing.fall == (START_NS + 2, START_NS + 6, START_NS + 12, START_NS + 18)


@pytest.mark.parametrize("write_ns, read_ns", [(10.0, 2.5), (2.5, 10.0)])
def test_trailing_cycle_runs_at_the_last_reads_period(write_ns, read_ns):
    cycles = [idle(write_ns, write=(3, 1)), read(read_ns, 0), read(read_ns, 15)]
    timing = edges(cycles)
    assert timing.rise[-1] - timing.rise[-2] == pytest.approx(read_ns)
    assert timing.fall[-1] - timing.rise[-1] == pytest.approx(read_ns / 2)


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


def test_one_write_cycle_can_pulse_several_rows():
    cycles = [idle(10.0, write=((0, 2, 7), 1)), idle(10.0, write=(15, 0)), read(10.0, 2)]
    sources, timing = stimulus(cycles, 1.0)
    lines = {line.split()[0]: line for line in sources.split("\n")}
    for row in (0, 2, 7):
        points = corners(lines[f"Vwwl{row}"])
        assert timing.rise[0] < points[1][0] and points[-1][0] < timing.fall[0]
    points = corners(lines["Vwwl15"])
    assert timing.rise[1] < points[1][0] and points[-1][0] < timing.fall[1]
    assert len(corners(lines["Vwwl1"])) == 1
    # WBL carries 1 for the first write and 0 for the second
    wbl = corners(lines["Vwbl"])
    assert wbl[0][1] == "1" and wbl[-1][1] == "0" and timing.fall[0] < wbl[-1][0] < timing.rise[1]


def test_latest_address_change_before_the_rising_edge():
    cycles = [idle(10.0), read(10.0, 15), read(2.0, 0)]
    sources, timing = stimulus(cycles, 1.2, setup_ns=0.8)
    a0 = next(line for line in sources.split("\n") if line.startswith("Va0"))
    points = corners(a0)
    # row 15 settles 0.8 ns before rising edge 1; row 0 cannot change before falling edge 1 + 0.1 ns
    assert points[1][0] == pytest.approx(timing.rise[1] - 0.8)
    assert points[3][0] == pytest.approx(max(timing.fall[1] + ADDRESS_DELAY_NS, timing.rise[2] - 0.8))
