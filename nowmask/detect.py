"""Detection benches: fault-free period, the sweep below it with the replay protocol, and the mismatch run."""

import os
import sys
from pathlib import Path

import numpy as np

from . import protocol
from .program import edges, idle, read, with_period
from .reads import count, disagreements, first_unhandled_error, precharge_on_faults, sample
from .search import fault_free_period
from .spice import CRITICAL_ROW, ONE_ROW, Run, detection_states, simulate

LONG_PERIOD_NS = 10.0  # 100 MHz, where no corner has a timing fault; the estimate run
BRACKET = (1.0, 1.2)  # shares of the estimate, twice the slowest read time; the fault-free period
                      # lay at 1.05 to 1.09 of it at all five corners
SEARCH_STEPS = 4
MISMATCH_SEARCH_STEPS = 3  # forty samples must fit the run time of CI
PASSES = 3  # simulations of one program: open loop, then one more for each replay inserted
SWEEP = [round(1.0 - 0.05 * step, 2) for step in range(9)]  # 1.0 down to 0.6
MISMATCH_SHARE = 0.7


def detection_sequence(period_ns):
    """RE low, then reads that alternate cell A and the critical cell B, with a run of four 1-reads."""
    a, b = ONE_ROW, CRITICAL_ROW
    return [idle(period_ns)] + [read(period_ns, row) for row in (a, b, a, a, a, a, b)]


def short_sequence(period_ns):
    """The start of the detection sequence: RE low, a 1-read of cell A, then the critical 0-read of cell B.
    Its read time sets the bracket, and the bisection runs on it; a full sequence then confirms the result."""
    return [idle(period_ns), read(period_ns, ONE_ROW), read(period_ns, CRITICAL_ROW)]


FIRST_CRITICAL = 2  # cycle of the first read of cell B in the detection sequence
CONFIRMS = 2  # steps up from the bisection's result at most, when the full sequence still faults


def crossing(time, values, threshold, start, stop):
    """First rising crossing of threshold between start and stop, or None."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window]
    above = np.nonzero((v[1:] >= threshold) & (v[:-1] < threshold))[0]
    if len(above) == 0:
        return None
    k = above[0]
    return float(t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def read_times(cycles, waves, vdd):
    """CLK at the port's buffer to SO at 50%, for every read whose SO rises in its own high half."""
    timing = edges(cycles)
    times = []
    for index, cycle in enumerate(cycles):
        if cycle.row is None:
            continue
        clock = crossing(waves.time, waves.signals["clk"], vdd / 2, timing.rise[index] - 0.2, timing.fall[index])
        sense = crossing(waves.time, waves.signals["so"], vdd / 2, timing.rise[index], timing.fall[index])
        if clock is not None and sense is not None:
            times.append(sense - clock)
    return times


def estimate_period(times):
    """Bracket estimate of the fault-free period from the slowest read: twice its CLK to SO time."""
    if not times:
        raise RuntimeError("no read time found in the estimate run")
    return 2 * max(times)


class Bench:
    def __init__(self, folder, vdd, log, setup_ns=None):
        self.run = Run(folder=Path(folder))
        self.vdd = vdd
        self.setup_ns = setup_ns
        self.stored = detection_states()
        self.log = log

    def open_loop(self, period_ns, name, sequence=detection_sequence):
        cycles = sequence(period_ns)
        waves = simulate(cycles, self.stored, self.vdd, self.run, name, setup_ns=self.setup_ns)
        reads = sample(cycles, waves, self.stored, self.vdd)
        faults = sum(r.timing_fault for r in reads)
        self.log.write(f"{name} period {period_ns:.4f} ns: {faults} timing faults in open loop\n")
        self.log.flush()
        return cycles, waves, reads

    def passes(self, period_ns, sequence=short_sequence):
        name = f"search_{self.run.count:02d}"
        return not any(r.timing_fault for r in self.open_loop(period_ns, name, sequence)[2])

    def with_replay(self, period_ns, name, expect_fault=False):
        """Counts for the detection sequence at a period, with the replay protocol applied pass by pass.
        Below the fault-free period the first pass already carries the replay of the first critical read;
        if no ERR justifies it, the plan starts again from the open-loop sequence."""
        base = detection_sequence(period_ns)
        cycles = protocol.insert_replay(base, FIRST_CRITICAL) if expect_fault else base
        for attempt in range(PASSES):
            waves = simulate(cycles, self.stored, self.vdd, self.run, f"{name}_pass{attempt + 1}", setup_ns=self.setup_ns)
            reads = sample(cycles, waves, self.stored, self.vdd)
            if not protocol.squashes_justified(cycles, reads):
                if attempt == PASSES - 1:
                    raise RuntimeError(f"{name}: a squash without ERR before it in the last pass")
                self.log.write(f"{name}: planned replay not justified by ERR, run again in open loop\n")
                cycles = base
                continue
            failed = first_unhandled_error(cycles, reads)
            if failed is None:
                break
            if attempt == PASSES - 1:
                cycles = protocol.squash_tail(cycles, failed)
                reads = sample(cycles, waves, self.stored, self.vdd)
                self.log.write(f"{name}: passes ran out, reads after cycle {failed} counted as squashed\n")
            else:
                cycles = protocol.insert_replay(cycles, failed)
        result = count(reads)
        result["replays"] = sum(c.replay_of is not None for c in cycles) // 2
        result["dout_disagreements"] = disagreements(reads)
        result["precharge_on_faults"] = precharge_on_faults(cycles, waves, reads, self.vdd)
        self.log.write(f"{name} period {period_ns:.4f} ns: " + ", ".join(f"{k} {v}" for k, v in result.items()) + "\n")
        for r in reads:
            self.log.write(f"    cycle {r.index} row {r.row} stored {r.stored} decision {r.decision} dout {r.dout} "
                           f"err {r.err} squashed {int(r.squashed)}\n")
        return result

    def fault_free(self, steps=SEARCH_STEPS):
        cycles, waves, reads = self.open_loop(LONG_PERIOD_NS, "estimate", short_sequence)
        if any(r.timing_fault for r in reads):
            raise RuntimeError(f"timing faults at {LONG_PERIOD_NS} ns, so no bracket can be estimated")
        times = read_times(cycles, waves, self.vdd)
        estimate = estimate_period(times)
        self.log.write(f"read times {', '.join(f'{t:.4f}' for t in times)} ns, estimate {estimate:.4f} ns\n")
        search = fault_free_period(self.passes, estimate, steps=steps, low_share=BRACKET[0], high_share=BRACKET[1])
        period = search.period_ns
        step = search.high_ns - search.low_ns
        for _ in range(CONFIRMS + 1):
            if self.passes(period, detection_sequence):
                self.log.write(f"fault-free period {period:.4f} ns after {len(search.trials)} trials and its confirmation\n")
                self.log.flush()
                return period
            period += step
        raise RuntimeError(f"the full detection sequence still faults at {period - step:.4f} ns")


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench under signoff")


A_SETUP_NS = 0.8  # latest arrival of A and RE before the rising edge, from the decoder bench at ss


def full(setup_ns=None):
    folder, vdd = environment()
    with open(folder / "detect.log", "w") as log:
        bench = Bench(folder, vdd, log, setup_ns)
        tff = bench.fault_free()
        missed = false = 0
        for share in SWEEP:
            result = bench.with_replay(tff * share, f"sweep_{share:.2f}", expect_fault=share < 1.0)
            missed += result["missed_detections"]
            if share == 1.0:
                false += result["false_errors"]
        double = bench.with_replay(2 * tff, "double")
        missed += double["missed_detections"]
        false += double["false_errors"]
    print(f"tff_ns = {tff:.4f}")
    print(f"missed_detections = {missed}")
    print(f"false_errors = {false}")
    print(f"runs = {bench.run.count}")
    print(f"cpu_s = {bench.run.cpu_s:.1f}")


def mismatch():
    folder, vdd = environment()
    with open(folder / "detect_mc.log", "w") as log:
        bench = Bench(folder, vdd, log)
        tff = bench.fault_free(MISMATCH_SEARCH_STEPS)
        result = bench.with_replay(tff * MISMATCH_SHARE, f"share_{MISMATCH_SHARE:.2f}", expect_fault=True)
    print(f"tff_ns = {tff:.4f}")
    print(f"missed_detections = {result['missed_detections']}")
    print(f"timing_faults = {result['timing_faults']}")
    print(f"runs = {bench.run.count}")
    print(f"cpu_s = {bench.run.cpu_s:.1f}")


FINE_STEP_NS = 0.002
FINE_STEPS = 15  # each side of the fault-free period


def fine():
    """2 ps steps across the fault-free period: DOUT against the decision, ERR without a fault, and precharge
    on a read that ends as a fault."""
    folder, vdd = environment()
    totals = dict.fromkeys(("missed_detections", "false_errors", "dout_disagreements", "precharge_on_faults", "timing_faults"), 0)
    with open(folder / "tff_sweep.log", "w") as log:
        bench = Bench(folder, vdd, log)
        tff = bench.fault_free()
        for step in range(-FINE_STEPS, FINE_STEPS + 1):
            result = bench.with_replay(tff + step * FINE_STEP_NS, f"fine_{step:+03d}", expect_fault=step < 0)
            for name in totals:
                totals[name] += result[name]
    print(f"tff_ns = {tff:.4f}")
    for name, value in totals.items():
        print(f"{name} = {value}")
    print(f"runs = {bench.run.count}")
    print(f"cpu_s = {bench.run.cpu_s:.1f}")


if __name__ == "__main__":
    commands = {"full": full, "mc": mismatch, "fine": fine, "late-address": lambda: full(A_SETUP_NS)}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: python3 -m nowmask.detect {{{'|'.join(commands)}}}")
    commands[sys.argv[1]]()
