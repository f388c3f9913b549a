import math
from pathlib import Path

import numpy as np
import pytest

from nowmask.balance import (
    FAULT_FREE_STEPS, STEPS, BracketError, Sample, Step, bisect, check_m, clock_edges, controller_samples, crossing,
    f_bracket, fault_free, initial_conditions, judge, probes, program, sources,
)
from nowmask.spice import read_wrdata
from nowmask.program import edges
from nowmask.reads import Waves

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def samples(dout1, err1, dout2, err2, idle_err=0.0):
    return [Sample(None, VDD, idle_err), Sample(0, dout1, err1), Sample(1, dout2, err2)]


# JUDGING
def test_clean_reads_are_accepted():
    assert judge(samples(0.0, 0.0, VDD, 0.0), VDD) == {1: "accepted", 2: "accepted"}


def test_wrong_dout_is_unsafe_in_either_read():
    assert judge(samples(VDD, 0.0, VDD, 0.0), VDD) == {1: "unsafe", 2: "accepted"}
    assert judge(samples(0.0, 0.0, 0.0, 0.0), VDD) == {1: "accepted", 2: "unsafe"}


def test_err_of_the_read_or_the_two_before_rejects_it():
    # ERR of read 1 rejects read 1 and read 2; ERR of read 2 rejects read 2 alone
    assert judge(samples(VDD, VDD, 0.0, 0.0), VDD) == {1: "rejected", 2: "rejected"}
    assert judge(samples(VDD, 0.0, 0.0, VDD), VDD) == {1: "unsafe", 2: "rejected"}
    # ERR of the idle cycle rejects read 1 and read 2, two cycles after it
    assert judge(samples(VDD, 0.0, 0.0, 0.0, idle_err=VDD), VDD) == {1: "rejected", 2: "rejected"}


def test_mid_rail_err_counts_as_low():
    # 0.75 VDD is not above 0.8 VDD, so the wrong read is accepted
    assert judge(samples(VDD, 0.75 * VDD, VDD, 0.0), VDD)[1] == "unsafe"
    assert judge(samples(VDD, 0.85 * VDD, VDD, 0.0), VDD)[1] == "rejected"


def test_dout_bands():
    assert judge(samples(0.19 * VDD, 0.0, 0.81 * VDD, 0.0), VDD) == {1: "accepted", 2: "accepted"}
    assert judge(samples(0.21 * VDD, 0.0, 0.79 * VDD, 0.0), VDD) == {1: "unsafe", 2: "unsafe"}
    assert judge(samples(0.5 * VDD, 0.0, 0.5 * VDD, 0.0), VDD) == {1: "unsafe", 2: "unsafe"}


def test_bands_scale_with_vdd():
    # 0.2 V is a clean low at 1.2 V but not at 0.9 V (0.18 V)
    assert judge([Sample(0, 0.2, 0.0)], 1.2) == {0: "accepted"}
    assert judge([Sample(0, 0.2, 0.0)], 0.9) == {0: "unsafe"}


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.1", True])
def test_missing_or_garbled_sample_fails(bad):
    with pytest.raises(ValueError):
        judge(samples(bad, 0.0, VDD, 0.0), VDD)
    with pytest.raises(ValueError):
        judge(samples(0.0, bad, VDD, 0.0), VDD)
    with pytest.raises(ValueError):
        judge(samples(0.0, 0.0, VDD, 0.0, idle_err=bad), VDD)


def test_garbled_program_fails():
    with pytest.raises(ValueError):
        judge([], VDD)
    with pytest.raises(ValueError):
        judge([Sample(None, 0.0, 0.0)], VDD)
    with pytest.raises(ValueError):
        judge([Sample(2, 0.0, 0.0)], VDD)
    with pytest.raises(ValueError):
        judge(samples(0.0, 0.0, VDD, 0.0), 0.0)


# BISECTION
def threshold(balance, calls):
    def early_side(delay):
        calls.append(delay)
        return delay < balance
    return early_side


def test_bisection_finds_a_known_balance():
    calls = []
    balance, early, late = bisect(threshold(-0.2241, calls), -0.4, 0.0)
    assert len(calls) == STEPS
    assert early < -0.2241 <= late
    assert late - early == pytest.approx(0.4 / 2 ** STEPS)
    assert balance == pytest.approx(-0.2241, abs=0.4 / 2 ** STEPS)


def test_bisection_with_the_ends_in_either_order():
    # early side at the larger delay, as for a record that is set late
    balance, early, late = bisect(lambda delay: delay > 0.137, 0.5, -0.5, steps=16)
    assert late <= 0.137 < early
    assert balance == pytest.approx(0.137, abs=1.0 / 2 ** 16)
    balance, _, _ = bisect(lambda delay: delay < 0.137, -0.5, 0.5, steps=16)
    assert balance == pytest.approx(0.137, abs=1.0 / 2 ** 16)


@pytest.mark.parametrize("bad", [None, 0, 1, "early", math.nan])
def test_undecided_step_fails(bad):
    with pytest.raises(ValueError):
        bisect(lambda delay: bad, -0.4, 0.0)


@pytest.mark.parametrize("ends", [(math.nan, 0.0), (-0.4, None), (0.1, 0.1), ("-0.4", 0.0)])
def test_garbled_bracket_fails(ends):
    with pytest.raises(ValueError):
        bisect(lambda delay: True, *ends)


# FAULT-FREE PERIOD
# From [4, 8] ns in six steps the last step is 62.5 ps, and a slow start that sets F from 7.19 ns on ends at 7.25 ns.
LAST_STEP = 4.0 / 2 ** FAULT_FREE_STEPS


def sets_f_from(threshold_ns, calls):
    def sets_f(period):
        calls.append(period)
        return period >= threshold_ns
    return sets_f


def test_fault_free_period_from_the_slow_start():
    slow_calls, calls = [], []
    period, slow, last = fault_free(sets_f_from(7.19, slow_calls), sets_f_from(7.10, calls), 4.0, 8.0)
    assert len(slow_calls) == FAULT_FREE_STEPS + 2
    assert last == pytest.approx(LAST_STEP)
    assert slow == pytest.approx(7.25) and period == slow
    assert calls == [period]


@pytest.mark.parametrize("threshold, steps_up", [(7.30, 1), (7.37, 2)])
def test_detection_program_slower_than_the_slow_start_steps_up(threshold, steps_up):
    calls = []
    period, slow, _ = fault_free(sets_f_from(7.19, []), sets_f_from(threshold, calls), 4.0, 8.0)
    assert slow == pytest.approx(7.25)
    assert period == pytest.approx(7.25 + steps_up * LAST_STEP)
    assert calls == pytest.approx([7.25 + k * LAST_STEP for k in range(steps_up + 1)])


def test_detection_program_that_two_steps_up_do_not_help_fails():
    calls = []
    with pytest.raises(BracketError, match="does not set F"):
        fault_free(sets_f_from(7.19, []), sets_f_from(7.40, calls), 4.0, 8.0)
    assert calls == pytest.approx([7.25, 7.3125, 7.375])


@pytest.mark.parametrize("threshold", [3.9, 8.1])
def test_slow_start_outside_the_bracket_fails(threshold):
    with pytest.raises(BracketError, match="slow start"):
        fault_free(sets_f_from(threshold, []), sets_f_from(0.0, []), 4.0, 8.0)


def test_undecided_fault_free_step_fails():
    with pytest.raises(ValueError):
        fault_free(lambda period: None, sets_f_from(0.0, []), 4.0, 8.0)
    with pytest.raises(ValueError):
        fault_free(sets_f_from(7.19, []), lambda period: 1, 4.0, 8.0)


def test_far_cells_hold_one_for_the_slow_start():
    for far in (0, 1):
        lines = initial_conditions(VDD, flat=False, far=far).split("\n")
        assert f".ic v(xarr.xcell2.q)={far * VDD:g} v(xarr.xcell2.qb)={(1 - far) * VDD:g}" in lines
        assert f".ic v(xarr.xcell15.q)={far * VDD:g} v(xarr.xcell15.qb)={(1 - far) * VDD:g}" in lines
        assert ".ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)=1.2" in lines
        assert ".ic v(xdut.xcell1.q)=1.2 v(xdut.xcell1.qb)=0" in lines


# STEPS
def step(delay, md=0.0, mn=VDD, f=0.0, name="m"):
    return Step(name, delay, md, mn, f, 0.4, 0.34, samples(0.0, 0.0, VDD, 0.0), {1: "accepted", 2: "accepted"})


def test_m_side_follows_the_higher_rail():
    assert step(0.0, md=0.26, mn=0.20).m_early is True
    assert step(0.0, md=0.20, mn=0.26).m_early is False
    assert step(0.0, md=0.2, mn=0.2).m_early is None


def test_bracket_ends_must_fire_cleanly():
    check_m(step(-0.4, md=VDD, mn=0.0), VDD, early=True)
    check_m(step(0.0, md=0.0, mn=VDD), VDD, early=False)
    with pytest.raises(BracketError):
        check_m(step(-0.4, md=0.86, mn=0.0), VDD, early=True)  # M_D under 0.8 VDD
    with pytest.raises(BracketError):
        check_m(step(-0.4, md=0.0, mn=VDD), VDD, early=True)
    with pytest.raises(BracketError):
        check_m(step(0.0, md=VDD, mn=0.0), VDD, early=False)


def test_f_bracket_from_the_steps_run():
    run = [step(-0.40, f=VDD), step(0.0), step(-0.30, f=VDD), step(-0.25, f=0.4), step(-0.28, f=0.7)]
    assert f_bracket(run, VDD) == (-0.28, -0.25)
    assert f_bracket(list(reversed(run)), VDD) == (-0.28, -0.25)
    # an F set later than the first F low is left out of the bracket
    assert f_bracket(run + [step(-0.1, f=VDD)], VDD) == (-0.28, -0.25)


def test_f_bracket_without_both_sides_fails():
    with pytest.raises(BracketError, match="low at every step"):
        f_bracket([step(-0.4), step(0.0)], VDD)
    with pytest.raises(BracketError, match="set at every step"):
        f_bracket([step(-0.4, f=VDD), step(0.0, f=VDD)], VDD)


# STIMULUS AND WAVEFORMS
def corners(line):
    values = line.split("PWL(")[1].rstrip(")").split()
    return [(float(values[k].rstrip("n")), float(values[k + 1])) for k in range(0, len(values), 2)]


def test_rwl0_starts_at_its_delay_and_ends_at_the_next_rising_edge():
    timing = edges(program(0.8))
    for delay in (-0.5, 0.1):
        lines = sources(0.8, delay, VDD)[0].split("\n")
        rwl0 = corners(next(line for line in lines if line.startswith("Vrwl0")))
        rwl1 = corners(next(line for line in lines if line.startswith("Vrwl1")))
        assert rwl0[1] == (pytest.approx(timing.rise[1] + delay), 0.0)
        assert rwl0[2][1] == VDD and rwl0[3] == (pytest.approx(timing.rise[2]), VDD)
        assert rwl1[1] == (pytest.approx(timing.rise[2]), 0.0) and rwl1[3] == (pytest.approx(timing.rise[3]), VDD)


@pytest.mark.parametrize("delay", [-0.85, 0.8])
def test_rwl0_outside_the_idle_and_read_cycles_fails(delay):
    with pytest.raises(ValueError):
        sources(0.8, delay, VDD)


def clock_waves(period):
    timing = edges(program(period))
    time = np.arange(0.0, timing.end_ns, 0.001)
    clk = np.zeros_like(time)
    for rise, fall in zip(timing.rise, timing.fall):
        clk[(time >= rise + 0.1) & (time < fall + 0.12)] = VDD  # kit buffer: 0.1 ns up, 0.12 ns down
    return Waves(time=time, signals={"clk": clk}), timing


def test_clock_edges_follow_the_sources():
    waves, timing = clock_waves(0.8)
    clock = clock_edges(waves, timing, VDD)
    assert len(clock.rise) == len(clock.fall) == 4
    assert clock.rise[2] == pytest.approx(timing.rise[2] + 0.1, abs=0.002)
    assert clock.fall[1] == pytest.approx(timing.fall[1] + 0.12, abs=0.002)


def test_controller_registers_each_cycle_at_the_falling_edge_after_its_window():
    waves, timing = clock_waves(0.8)
    clock = clock_edges(waves, timing, VDD)
    # the store's flops change DOUT and ERR 0.05 ns after each window closes; cycle k gives 0.1 * (k + 1) V
    dout = np.zeros_like(waves.time)
    err = np.zeros_like(waves.time)
    for cycle, close in enumerate(clock.rise[1:]):
        dout[waves.time >= close + 0.05] = 0.1 * (cycle + 1)
        err[waves.time >= close + 0.05] = 0.5 * (cycle + 1)
    waves = Waves(time=waves.time, signals={**waves.signals, "dout": dout, "err": err})
    registered = controller_samples(waves, clock)
    assert [s.stored for s in registered] == [None, 0, 1]
    assert [s.dout for s in registered] == pytest.approx([0.1, 0.2, 0.3])
    assert [s.err for s in registered] == pytest.approx([0.5, 1.0, 1.5])


def test_missing_clock_edge_fails():
    waves, timing = clock_waves(0.8)
    stuck = Waves(time=waves.time, signals={"clk": np.zeros_like(waves.time)})
    with pytest.raises(RuntimeError):
        clock_edges(stuck, timing, VDD)


def test_crossing_in_both_directions():
    time = np.linspace(0.0, 4.0, 401)
    ramp = np.interp(time, [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, VDD, 0.0])
    assert crossing(time, ramp, VDD / 2, 0.0, 4.0) == pytest.approx(1.5)
    assert crossing(time, ramp, VDD / 2, 0.0, 4.0, rising=False) == pytest.approx(2.5)
    assert crossing(time, ramp, VDD / 2, 2.6, 4.0) is None


def test_waveform_file():
    waves = read_wrdata(CASES / "balance_wrdata_ok.txt", probes(flat=False))
    assert waves.time[-1] == pytest.approx(2.0)
    assert waves.at("md", 2.0) == VDD and waves.at("mn", 2.0) == 0.0
    assert waves.at("f", 2.0) == VDD and waves.at("dout", 1.0) == VDD


@pytest.mark.parametrize("name", ["balance_wrdata_missing_column.txt", "balance_wrdata_unknown_column.txt",
                                  "balance_wrdata_nan.txt", "balance_wrdata_garbled.txt", "balance_wrdata_none.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(CASES / name, probes(flat=False))
