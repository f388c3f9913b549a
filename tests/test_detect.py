import io
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nowmask import detect
from nowmask.detect import Bench, critical_cycle, detection_sequences, read_time, slow_start
from nowmask.program import edges
from nowmask.reads import Read, Waves, accepted
from nowmask.spice import (CRITICAL_ROW, DETECTION, ONE_ROW, SLOW_START, Run, deck, initial_conditions,
                           slow_start_states, without_mismatch)

CASES = Path(__file__).parent / "cases"


def test_header_rewrite_loads_the_plain_sections():
    plain = without_mismatch((CASES / "header_sample.spice").read_text())
    assert plain == (CASES / "header_sample_plain.spice").read_text()


@pytest.mark.parametrize("name", ["header_corner.spice", "header_garbled.spice"])
def test_header_without_a_clean_mismatch_section_fails(name):
    with pytest.raises(ValueError):
        without_mismatch((CASES / name).read_text())


def test_header_rewrite_of_nothing_fails():
    with pytest.raises(ValueError):
        without_mismatch("")


def test_each_run_holds_one_critical_read_and_the_two_reads_it_squashes():
    sequences = detection_sequences(3.0)
    assert set(sequences) == {"alternate", "float"}
    for cycles in sequences.values():
        critical = critical_cycle(cycles)
        assert cycles[0].row is None
        assert len(cycles) - critical - 1 == 2 and all(c.row is not None for c in cycles[critical + 1:])
        assert all(c.period_ns == 3.0 for c in cycles)
    # four 1-reads float RBL ahead of the critical read
    float_run = sequences["float"]
    assert [c.row for c in float_run[critical_cycle(float_run) - 4:critical_cycle(float_run)]] == [0] * 4


def test_critical_cycle_needs_exactly_one():
    with pytest.raises(ValueError):
        critical_cycle(slow_start(3.0)[:2])
    with pytest.raises(ValueError):
        critical_cycle(slow_start(3.0) + slow_start(3.0)[1:])


def ramp_waves(cycles, clock_delay, sense_delay, vdd=1.2):
    """CLK at the buffer rising clock_delay after each source edge, SO rising sense_delay after the critical
    read's source edge; both with 20 ps linear edges."""
    timing = edges(cycles)
    time = np.arange(0.0, timing.end_ns, 0.001)
    clk = np.zeros_like(time)
    for rise, fall in zip(timing.rise, timing.fall):
        clk = np.maximum(clk, np.clip((time - rise - clock_delay) / 0.02, 0, 1) * (time < fall))
    start = timing.rise[critical_cycle(cycles)] + sense_delay
    so = np.clip((time - start) / 0.02, 0, 1)
    return Waves(time=time, signals={"clk": clk * vdd, "so": so * vdd})


@pytest.mark.parametrize("clock, sense", [(0.1, 0.7), (0.3, 0.4)])
def test_read_time_is_buffered_clock_to_so(clock, sense):
    cycles = slow_start(4.0)
    waves = ramp_waves(cycles, clock, sense)
    assert read_time(cycles, waves, 1.2, critical_cycle(cycles)) == pytest.approx(sense - clock, abs=2e-3)


def test_read_time_of_a_read_without_so_rise_is_none():
    cycles = slow_start(4.0)
    waves = ramp_waves(cycles, 0.1, 2.5)  # SO rises in the low half
    assert read_time(cycles, waves, 1.2, critical_cycle(cycles)) is None


class FakeBench(Bench):
    """The pass logic against a port whose critical read raises ERR at `err` (share of VDD) unless it runs in
    a stretched cycle, or always with `again`."""

    def __init__(self, err, again=False):
        super().__init__(Run(folder=Path(".")), 1.0, io.StringIO())
        self.err, self.again, self.runs, self.starts = err, again, [], []

    def simulate(self, cycles, name, start=None, stored=None):
        self.runs.append(cycles)
        self.starts.append(start)
        reads = []
        for index, cycle in enumerate(cycles):
            if cycle.row is None:
                continue
            late = cycle.row == CRITICAL_ROW and (self.again or not cycle.stretched)
            reads.append(Read(index=index, row=cycle.row, stored=int(cycle.row != CRITICAL_ROW), vdd=1.0,
                              f=0.0 if late else 1.0, md=0.0 if late else float(cycle.row == CRITICAL_ROW),
                              mn=1.0 if late else float(cycle.row != CRITICAL_ROW), dout=float(cycle.row != CRITICAL_ROW),
                              err=self.err if late else 0.0, squashed=cycle.squashed))
        return None, accepted(reads)


def test_planned_replay_that_err_justifies_runs_once():
    bench = FakeBench(err=1.0)
    base = detection_sequences(2.0)["float"]
    cycles, _, reads = bench.protocol(base, "t", expect_fault=True)
    assert len(bench.runs) == 1
    assert sum(c.stretched for c in cycles) == 1 and sum(c.squashed for c in cycles) == 2


def test_planned_replay_without_err_falls_back_to_open_loop():
    bench = FakeBench(err=0.5)
    base = detection_sequences(2.0)["float"]
    cycles, _, reads = bench.protocol(base, "t", expect_fault=True)
    assert len(bench.runs) == 2 and cycles == base
    assert "not justified" in bench.log.getvalue()


def test_open_loop_error_gets_its_replay():
    bench = FakeBench(err=1.0)
    base = detection_sequences(2.0)["alternate"]
    cycles, _, reads = bench.protocol(base, "t", expect_fault=False)
    assert len(bench.runs) == 2 and bench.runs[0] == base
    assert sum(c.stretched for c in cycles) == 1


def test_replay_that_fails_forever_stops_the_bench():
    bench = FakeBench(err=1.0, again=True)
    with pytest.raises(RuntimeError):
        bench.protocol(detection_sequences(2.0)["alternate"], "t", expect_fault=True)
    assert len(bench.runs) == detect.MAX_PASSES


def test_counts_add_over_both_runs():
    bench = FakeBench(err=1.0)
    bench.vdd = 1.0

    def protocol(base, name, expect_fault):
        cycles = base
        signals = {"pcb": np.ones(2), "dout": np.ones(2), "err": np.zeros(2), "so": np.zeros(2), "clk": np.zeros(2)}
        return cycles, Waves(time=np.array([0.0, 100.0]), signals=signals), bench.simulate(cycles, name)[1]

    bench.protocol = protocol
    result = bench.with_replay(2.0, "sweep_0.60")
    assert result["reads"] == 4 + 7 and result["timing_faults"] == 2 and result["detected"] == 2
    assert "sweep_0.60 period 2.0000 ns: reads 11, timing_faults 2" in bench.log.getvalue()
    assert result["output_lead"] > 0.4 and result["so_after_zero"] is None


def test_mismatch_bench_needs_a_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_sample.spice"))
    with pytest.raises(SystemExit):
        detect.mismatch()


def test_mismatch_bench_stops_on_a_header_without_mismatch(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_corner.spice"))
    with pytest.raises(ValueError):
        detect.mismatch()
    assert not list(tmp_path.glob("*.sp"))


def test_report_prints_cycles_beside_cpu(capsys):
    run = Run(folder=Path("."), cpu_s=12.34, count=3, cycles=40)
    detect.report(run, tff_ns=1.5, missed_detections=0)
    assert capsys.readouterr().out.split("\n") == [
        "tff_ns = 1.5000", "missed_detections = 0", "runs = 3", "cycles = 40", "cpu_s = 12.3", ""]


def test_confirmation_runs_the_named_runs_only():
    bench = FakeBench(err=1.0)
    names = []
    bench.open_loop = lambda cycles, name, start=None: (names.append(name), (None, []))[1]
    assert bench.clean(2.0, ("float",)) and names == ["confirm_00_float"]
    names.clear()
    assert bench.clean(2.0) and [name.split("_")[-1] for name in names] == ["alternate", "float"]


class LateNeighbourBench(FakeBench):
    """A port whose late critical read leaves ERR low and raises it on the read behind it instead."""

    def simulate(self, cycles, name, start=None, stored=None):
        waves, reads = super().simulate(cycles, name)
        moved = []
        for r in reads:
            before = cycles[r.index - 1]
            behind = before.row == CRITICAL_ROW and not before.stretched and not cycles[r.index].stretched
            moved.append(replace(r, err=1.0 if behind else 0.0))
        return waves, accepted(moved)


def test_planned_replay_moves_to_the_read_that_raised_err():
    bench = LateNeighbourBench(err=1.0)
    base = detection_sequences(2.0)["alternate"]
    cycles, _, reads = bench.protocol(base, "t", expect_fault=True)
    critical = critical_cycle(base)
    assert len(bench.runs) == 2
    assert [c.replay_of for c in cycles if c.stretched] == [critical + 1]
    assert "replay of cycle 3 instead" in bench.log.getvalue()
    # the late critical read is accepted, with its right DOUT
    assert next(r for r in reads if r.index == critical).accepted


# THE CORNER'S PERIOD, ONCE FOR ALL SAMPLES
def test_nominal_header_is_the_same_for_every_sample():
    first = (CASES / "header_sample.spice").read_text()
    second = first.replace("sample 7", "sample 8").replace("seed=7", "seed=8")
    text = detect.nominal_header(first)
    assert text == detect.nominal_header(second)
    assert "seed" not in text and "_mismatch" not in text and "sample" not in text
    assert ".option reltol=1e-3 method=gear" in text.split("\n")
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in text.split("\n"))


def test_nominal_header_of_a_header_without_mismatch_fails():
    with pytest.raises(ValueError):
        detect.nominal_header((CASES / "header_corner.spice").read_text())


def test_inputs_key_follows_header_netlist_and_supply(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    key = detect.inputs_key("header", 0.9)
    assert key == detect.inputs_key("header", 0.9)
    assert key != detect.inputs_key("header ", 0.9)
    assert key != detect.inputs_key("header", 1.2)
    netlist.write_text("* cells, changed\n")
    assert key != detect.inputs_key("header", 0.9)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(RuntimeError):
        detect.inputs_key("header", 0.9)


def test_shared_period_is_found_once_and_read_after(tmp_path):
    calls = []

    def find(value):
        def run():
            calls.append(value)
            return value
        return run

    assert detect.shared_period(tmp_path, "a" * 64, find(6.5)) == (6.5, False)
    assert detect.shared_period(tmp_path, "a" * 64, find(9.9)) == (6.5, True)
    # other inputs: found again and the record replaced
    assert detect.shared_period(tmp_path, "b" * 64, find(7.25)) == (7.25, False)
    assert detect.shared_period(tmp_path, "b" * 64, find(9.9)) == (7.25, True)
    assert calls == [6.5, 7.25]


@pytest.mark.parametrize("text", ["", "a" * 64, f"{'a' * 64} six", f"{'a' * 64} -1.0", "xyz 6.5", f"{'a' * 64} 6.5 7"])
def test_garbled_period_record_fails(tmp_path, text):
    (tmp_path / detect.NOMINAL_RECORD).write_text(text)
    with pytest.raises(RuntimeError):
        detect.shared_period(tmp_path, "a" * 64, lambda: 6.5)


def test_a_failed_search_leaves_no_record(tmp_path):
    def fail():
        raise RuntimeError("the detection sequence still faults")

    with pytest.raises(RuntimeError):
        detect.shared_period(tmp_path, "a" * 64, fail)
    assert not (tmp_path / detect.NOMINAL_RECORD).exists()


# REFINING THE FAULT-FREE PERIOD
@pytest.mark.parametrize("boundary", [2.0131, 1.9207])
def test_refine_bisects_the_detection_sequences(boundary):
    bench = FakeBench(err=1.0)
    periods = []
    bench.clean = lambda period, labels=None: (periods.append(period), period >= boundary)[1]
    bench.found = (1.9, 2.1)
    tff = bench.refine(6)
    assert boundary <= tff < boundary + 0.2 / 64 + 1e-12
    assert len(periods) == 6 and periods[0] == pytest.approx(2.0)


def test_refine_without_a_search_fails():
    with pytest.raises(RuntimeError):
        FakeBench(err=1.0).refine(6)


def test_search_records_a_faulting_period_below_its_result(monkeypatch):
    # estimate 4.0 ns; the short sequence faults below 6.0 ns, the detection sequences below 6.05 ns
    bench = FakeBench(err=1.0)
    bench.long_run = lambda name: ([], None)
    monkeypatch.setattr(detect, "read_times", lambda cycles, waves, vdd: [2.0])
    bench.passes = lambda period: period >= 6.0
    bench.clean = lambda period, labels=None: period >= 6.05
    tff = bench.fault_free()
    low, high = bench.found
    width = (detect.BRACKET[1] - detect.BRACKET[0]) * 4.0
    assert high == tff and 6.05 <= tff < 6.05 + 2 * width / 16
    assert low < 6.05 and tff - low == pytest.approx(width / 16)


# SLOW START
def test_slow_start_holds_ones_beside_the_critical_zero():
    states = slow_start_states()
    assert states[CRITICAL_ROW] == 0 and sum(states.values()) == 15
    assert SLOW_START.bits() == states and SLOW_START.bitline == "settled"
    assert DETECTION.bits()[CRITICAL_ROW] == 0 and sum(DETECTION.bits().values()) == 1


def test_settled_and_empty_bitlines():
    settled = initial_conditions(slow_start_states(), 1.2, bitline="settled")
    assert ".ic v(xdut.rbl)=1.2 v(xdut.so)=0" in settled.split("\n")
    empty = initial_conditions(slow_start_states(), "vdd", bitline="empty")
    assert ".ic v(xdut.rbl)=0" in empty.split("\n") and "xdut.so" not in empty
    assert "xdut.rbl" not in initial_conditions(slow_start_states(), 1.2)
    with pytest.raises(ValueError):
        initial_conditions(slow_start_states(), 1.2, bitline="half")


def test_search_bisects_on_the_slow_start():
    bench = FakeBench(err=1.0)
    bench.passes(2.0)
    assert bench.starts == [SLOW_START]
    assert [c.row for c in bench.runs[0]] == [None, None, CRITICAL_ROW]
    assert all(c.period_ns == 2.0 for c in bench.runs[0])


def test_the_estimate_runs_the_slow_start_at_the_long_period():
    bench = FakeBench(err=1.0)
    runs = []
    bench.open_loop = lambda cycles, name, start=None: (runs.append((cycles, start)), (None, []))[1]
    cycles, _ = bench.long_run("estimate")
    assert runs == [(slow_start(detect.LONG_PERIOD_NS), SLOW_START)] and cycles == runs[0][0]


@pytest.mark.parametrize("clock, sense", [(0.1, 2.6), (0.25, 3.1)])
def test_read_time_within_the_window_reaches_into_the_low_half(clock, sense):
    cycles = slow_start(4.0)
    waves = ramp_waves(cycles, clock, sense)
    index = critical_cycle(cycles)
    assert read_time(cycles, waves, 1.2, index) is None
    assert read_time(cycles, waves, 1.2, index, window=True) == pytest.approx(sense - clock, abs=2e-3)


def test_read_time_of_a_read_that_misses_its_window_is_none():
    cycles = slow_start(4.0)
    waves = ramp_waves(cycles, 0.1, 4.5)
    assert read_time(cycles, waves, 1.2, critical_cycle(cycles), window=True) is None


# A RUN THAT WAS MADE ONCE
def test_the_same_program_is_simulated_once(monkeypatch):
    calls = []
    monkeypatch.setattr(detect, "simulate", lambda cycles, start, *args, **kwargs: calls.append(start) or "waves")
    monkeypatch.setattr(detect, "sample", lambda cycles, waves, stored, vdd: [])
    bench = Bench(Run(folder=Path(".")), 1.2, io.StringIO())
    cycles = detection_sequences(2.0)["float"]
    assert bench.simulate(cycles, "confirm_00_float") == ("waves", [])
    assert bench.simulate(list(cycles), "sweep_1.00_float_pass1") == ("waves", [])
    assert calls == [DETECTION]
    assert "sweep_1.00_float_pass1: the same program as confirm_00_float" in bench.log.getvalue()
    bench.simulate(cycles, "slow", SLOW_START)
    bench.simulate(detection_sequences(2.1)["float"], "other")
    assert calls == [DETECTION, SLOW_START, DETECTION]
    # the same program judged against other stored bits is a run of its own
    bench.simulate(cycles, "written", DETECTION, {row: 1 for row in range(16)})
    assert calls == [DETECTION, SLOW_START, DETECTION, DETECTION]


# POWER-UP RUN
def test_power_up_writes_every_word_before_its_reads():
    cycles = detect.power_up_sequence(2.2)
    written = {}
    for cycle in cycles:
        if cycle.write:
            rows = cycle.write[0] if isinstance(cycle.write[0], tuple) else (cycle.write[0],)
            written.update({row: cycle.write[1] for row in rows})
            assert cycle.row is None and cycle.period_ns == detect.LONG_PERIOD_NS
    assert written == detect.WRITTEN and written[CRITICAL_ROW] == 0 and sum(written.values()) == 15
    assert [(c.row, c.period_ns) for c in cycles if c.row is not None] == [(ONE_ROW, 2.2), (CRITICAL_ROW, 2.2)]
    # every cell starts opposite to what is written, and the port's supply ramps up
    assert all(detect.POWER_UP.bits()[row] == 1 - bit for row, bit in written.items())
    assert detect.POWER_UP.ramp_ns > 0 and detect.POWER_UP.bitline == "empty"


class PowerUpBench(FakeBench):
    """The power-up run's two reads with given ERR and DOUT levels (shares of VDD)."""

    def __init__(self, levels):
        super().__init__(err=0.0)
        self.levels = levels

    def simulate(self, cycles, name, start=None, stored=None):
        self.starts.append((start, stored))
        reads = [Read(index=index, row=cycle.row, stored=stored[cycle.row], vdd=1.0, f=float(stored[cycle.row] == 0),
                      md=float(stored[cycle.row] == 0), mn=float(stored[cycle.row] == 1), dout=dout, err=err,
                      squashed=False)
                 for (index, cycle), (dout, err) in zip([(i, c) for i, c in enumerate(cycles) if c.row is not None],
                                                        self.levels)]
        return None, accepted(reads)


@pytest.mark.parametrize("levels, false, missed", [
    ([(1.0, 0.0), (0.0, 0.0)], 0, 0),
    ([(1.0, 0.0), (0.0, 0.5)], 1, 0),   # mid-rail ERR on the 0-read
    ([(1.0, 0.9), (0.0, 0.0)], 1, 0),   # ERR on the 1-read squashes nothing here but counts
    ([(0.0, 0.0), (0.0, 0.0)], 0, 1),   # the 1-word read as 0 and accepted
])
def test_power_up_counts_every_raised_err_as_false(levels, false, missed):
    bench = PowerUpBench(levels)
    result = bench.power_up(2.2)
    assert bench.starts == [(detect.POWER_UP, detect.WRITTEN)]
    assert result["false_errors"] == false and result["missed_detections"] == missed and result["reads"] == 2
    assert "power_up period 2.2000 ns" in bench.log.getvalue()


def test_slow_start_runs_from_an_operating_point_and_power_up_ramps(port_files):
    settled = deck(slow_start(2.0), SLOW_START, 1.2, *port_files, "out.txt")
    tran = next(line for line in settled.split("\n") if line.startswith(".tran"))
    assert not tran.endswith("uic")
    plain = deck(detection_sequences(2.0)["float"], DETECTION, 1.2, *port_files, "out.txt")
    assert next(line for line in plain.split("\n") if line.startswith(".tran")).endswith(" uic")
    powered = deck(detect.power_up_sequence(2.0), detect.POWER_UP, 1.2, *port_files, "out.txt")
    assert "Vport vdd_port 0 PWL(0 0 0.8n 1.2)" in powered and " vdd_port 0 nowmask_idle" in powered
    assert "Xbwwl15 wwl15 wwl15_src" in powered and "Vwwl15 wwl15_src" in powered
