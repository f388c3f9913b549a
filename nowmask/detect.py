"""Detection benches: fault-free period, the sweep below it with the replay protocol, and the mismatch run."""

import fcntl
import hashlib
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import protocol
from .balance import bisect
from .program import ROWS, edges, idle, read
from .reads import count, crossing, log_line, output_lead, precharge_on_faults, sample, so_after_zero
from .search import fault_free_period
from .spice import (CRITICAL_ROW, DETECTION, LEVELS, ONE_ROW, ROOT, SLOW_START, STORE_NOT_DISCHARGED, Run, Start,
                    bench_command, simulate, without_mismatch)

LONG_PERIOD_NS = 10.0  # 100 MHz, where no corner has a timing fault; the estimate run and the write cycles
BRACKET = (1.35, 1.8)  # shares of the estimate, twice the slowest read time; the fault-free period
                       # lies at 1.49 (ff) to 1.66 (ss) of it on the drawn lean store, because M sees SO late
SEARCH_STEPS = 4

# The mismatch bench repeats the corner's search in every sample, so it gets a narrower bracket, fewer
# steps, and a confirmation by the float run alone: the bisection has already run the alternate run's
# reads up to its critical read at the period that it returns.
MISMATCH_BRACKET = (1.55, 1.75)  # 1.66 at ss
MISMATCH_SEARCH_STEPS = 3
MISMATCH_CONFIRM = ("float",)
MAX_PASSES = 8  # planned replay, open loop, then one more for each replay that ERR asks for
SWEEP = [round(1.0 - 0.05 * step, 2) for step in range(9)]  # 1.0 down to 0.6
MISMATCH_SHARE = 0.7
CONFIRMS = 2  # steps up from the bisection's result at most, when the full sequence still faults
RESULT_KEYS = ("reads", "timing_faults", "detected", "missed_detections", "false_errors", "accepted", "replays",
               "precharge_on_faults")


def detection_sequences(period_ns):
    """The detection sequence, split into runs that hold one critical 0-read each, so that a run carries at
    most one fault and its replay. The two reads after it are the ones that its ERR squashes."""
    a, b = ONE_ROW, CRITICAL_ROW
    return {
        "alternate": [idle(period_ns)] + [read(period_ns, row) for row in (a, b, a, a)],
        "float": [idle(period_ns)] + [read(period_ns, row) for row in (a, a, a, a, b, a, a)],
    }


def slow_start(period_ns):
    """Two cycles with RE low on a settled RBL, then the critical 0-read (run from SLOW_START). Its read time
    sets the bracket and the bisection runs on it; the detection sequences then confirm the result."""
    return [idle(period_ns), idle(period_ns), read(period_ns, CRITICAL_ROW)]


# From power-up, every word is written through the write port (cell A and the fourteen others to 1 in one
# cycle, the critical cell to 0 in the next), then cell A and the critical cell are read at the period under
# test. Each cell starts opposite to the bit written, so every write must flip it.
WRITTEN = {row: int(row != CRITICAL_ROW) for row in range(ROWS)}
POWER_UP = Start(stored=tuple(1 - WRITTEN[row] for row in range(ROWS)), store=tuple(STORE_NOT_DISCHARGED.items()),
                 bitline="empty", ramp_ns=0.8)


def power_up_sequence(period_ns):
    ones = tuple(row for row in range(ROWS) if WRITTEN[row])
    return [idle(LONG_PERIOD_NS, write=(ones, 1)), idle(LONG_PERIOD_NS, write=(CRITICAL_ROW, 0)),
            read(period_ns, ONE_ROW), read(period_ns, CRITICAL_ROW)]


def critical_cycle(cycles):
    found = [index for index, cycle in enumerate(cycles) if cycle.row == CRITICAL_ROW]
    if len(found) != 1:
        raise ValueError(f"a run must hold exactly one critical read, this one holds {len(found)}")
    return found[0]


def read_time(cycles, waves, vdd, index, window=False):
    """CLK at the port's buffer to SO at 50% for the read of one cycle, or None if SO does not rise in its
    own high half, or with window=True, before the edge that closes its window."""
    timing = edges(cycles)
    stop = timing.rise[index + 1] if window else timing.fall[index]
    clock = crossing(waves.time, waves.signals["clk"], vdd / 2, timing.rise[index] - 0.2, timing.fall[index])
    sense = crossing(waves.time, waves.signals["so"], vdd / 2, timing.rise[index], stop)
    if clock is None or sense is None:
        return None
    return sense - clock


def read_times(cycles, waves, vdd):
    times = (read_time(cycles, waves, vdd, index) for index, cycle in enumerate(cycles) if cycle.row is not None)
    return [time for time in times if time is not None]


def estimate_period(times):
    """Bracket estimate of the fault-free period from the slowest read: twice its CLK to SO time."""
    if not times:
        raise RuntimeError("no read time found in the estimate run")
    return 2 * max(times)


class ReplayNotDone(RuntimeError):
    """A read whose replays keep raising ERR after the last pass."""


class Bench:
    def __init__(self, run, vdd, log, setup_ns=None, header=None):
        self.run = run
        self.vdd = vdd
        self.setup_ns = setup_ns
        self.header = header
        self.log = log
        self.found = None  # (faulting, fault-free) periods of the last search
        self.done = {}  # runs of this bench by program, so that the sweep reuses the confirmation's runs

    def simulate(self, cycles, name, start=DETECTION, stored=None):
        """Waves and reads of a program, judged against the bits that the start holds unless `stored` gives
        those that the program's writes leave."""
        bits = stored or start.bits()
        key = (tuple(cycles), start, tuple(sorted(bits.items())))
        if key in self.done:
            self.log.write(f"{name}: the same program as {self.done[key][0]}, not run again\n")
            return self.done[key][1:]
        waves = simulate(cycles, start, self.vdd, self.run, name, setup_ns=self.setup_ns, header=self.header)
        result = waves, sample(cycles, waves, bits, self.vdd)
        self.done[key] = (name, *result)
        return result

    def open_loop(self, cycles, name, start=DETECTION):
        waves, reads = self.simulate(cycles, name, start)
        faults = sum(r.timing_fault for r in reads)
        self.log.write(f"{name} period {cycles[0].period_ns:.4f} ns: {faults} timing faults in open loop\n")
        for r in reads:
            if r.timing_fault:
                self.log.write(f"    {log_line(r)}\n")
        self.log.flush()
        return waves, reads

    def passes(self, period_ns):
        reads = self.open_loop(slow_start(period_ns), f"search_{self.run.count:02d}", SLOW_START)[1]
        return not any(r.timing_fault for r in reads)

    def clean(self, period_ns, labels=None):
        for label, cycles in detection_sequences(period_ns).items():
            if labels is not None and label not in labels:
                continue
            reads = self.open_loop(cycles, f"confirm_{self.run.count:02d}_{label}")[1]
            if any(r.timing_fault for r in reads):
                return False
        return True

    def long_run(self, name):
        """The slow start at the long period, which must have no timing fault."""
        cycles = slow_start(LONG_PERIOD_NS)
        waves, reads = self.open_loop(cycles, name, SLOW_START)
        if any(r.timing_fault for r in reads):
            raise RuntimeError(f"timing faults at {LONG_PERIOD_NS} ns in {name}")
        return cycles, waves

    def protocol(self, base, name, expect_fault):
        """The program as the controller runs it, built pass by pass. Below the fault-free period the first
        pass already carries the replay of the critical read. Later replays follow the ERR that each pass
        shows."""
        critical = critical_cycle(base) if expect_fault else None
        planned = expect_fault
        cycles = protocol.insert_replay(base, critical) if planned else base
        for attempt in range(MAX_PASSES):
            last = attempt == MAX_PASSES - 1
            waves, reads = self.simulate(cycles, f"{name}_pass{attempt + 1}")
            self.log.write(f"{name}_pass{attempt + 1}: {len(cycles)} cycles, ERR registered on cycles "
                           f"{[r.index for r in reads if r.err_high]}, timing faults on "
                           f"{[r.index for r in reads if r.timing_fault]}, replays of "
                           f"{[c.replay_of for c in cycles if c.stretched]}\n")
            wrong = protocol.unjustified_squashes(cycles, reads)
            if wrong and not planned and not last:
                # A reissue can change the history so that the ERR it answered does not come again; the
                # replays are then found again from the open loop.
                self.log.write(f"{name}: cycles {wrong} squashed without ERR before them, run again in open loop\n")
                cycles = base
                continue
            if wrong:
                if not planned or last:
                    raise RuntimeError(f"{name}: cycles {wrong} squashed or reissued without ERR before them")
                # The planned program differs from the open loop only after ERR of the read behind the
                # critical one is registered, so an ERR up to there stands for the open loop too.
                early = [r.index for r in reads if r.index <= critical + 1 and r.err_high]
                cycles, planned = (protocol.insert_replay(base, early[0]) if early else base), False
                self.log.write(f"{name}: planned replay not justified by ERR, "
                               + (f"replay of cycle {early[0]} instead\n" if early else "run again in open loop\n"))
                continue
            planned = False
            failed = protocol.first_unhandled_error(cycles, reads)
            if failed is None:
                return cycles, waves, reads
            if last:
                break
            cycles = protocol.insert_replay(cycles, failed)
        raise ReplayNotDone(f"{name}: ERR of cycle {failed} is still not replayed after {MAX_PASSES} passes")

    def with_replay(self, period_ns, name, expect_fault=False):
        """Counts over the detection sequence at a period, with the replay protocol."""
        total = dict.fromkeys(RESULT_KEYS, 0)
        leads, levels = [], []
        for label, base in detection_sequences(period_ns).items():
            cycles, waves, reads = self.protocol(base, f"{name}_{label}", expect_fault)
            if label == "alternate":
                critical_read = read_time(cycles, waves, self.vdd, critical_cycle(base), window=True)
            leads.append(output_lead(cycles, waves, reads, self.vdd))
            levels.append(so_after_zero(cycles, waves, reads, self.vdd))
            result = count(reads)
            result["replays"] = sum(cycle.stretched for cycle in cycles)
            result["precharge_on_faults"] = precharge_on_faults(cycles, waves, reads, self.vdd)
            self.log.write(f"  {label}: " + ", ".join(f"{key} {result[key]}" for key in RESULT_KEYS) + "\n")
            for r in reads:
                self.log.write(f"    {log_line(r)}\n")
            for key in RESULT_KEYS:
                total[key] += result[key]
        self.log.write(f"{name} period {period_ns:.4f} ns: " + ", ".join(f"{k} {v}" for k, v in total.items()) + "\n")
        leads, levels = [x for x in leads if x is not None], [x for x in levels if x is not None]
        self.log.write(f"{name}: critical read of the alternate run, CLK to SO {critical_read} ns\n")
        total["critical_read_ns"] = critical_read
        total["output_lead"] = min(leads) if leads else None
        total["so_after_zero"] = max(levels) if levels else None
        self.log.write(f"{name}: outputs settled {total['output_lead']} of the period before the controller's edge, "
                       f"SO after an in-time 0-read {total['so_after_zero']} of VDD at the falling edge\n")
        self.log.flush()
        return total

    def refine(self, steps):
        """Bisection of the detection sequences themselves between the last search's faulting period and its
        fault-free period, for a sweep finer than the search's own steps."""
        if self.found is None:
            raise RuntimeError("no fault-free period has been searched for to refine")
        _, low, high = bisect(lambda period: not self.clean(period), *self.found, steps)
        self.log.write(f"fault-free period of the detection sequences {high:.4f} ns, "
                       f"faulting at {low:.4f} ns, after {steps} steps\n")
        self.log.flush()
        return high

    def power_up(self, period_ns):
        """Counts of the power-up run at a period: a false error is ERR above 0.2 VDD on either read, since at
        the fault-free period no read may fault."""
        reads = self.simulate(power_up_sequence(period_ns), "power_up", POWER_UP, WRITTEN)[1]
        result = {"reads": len(reads), "false_errors": sum(r.err_asserted for r in reads),
                  "missed_detections": sum(r.missed for r in reads), "timing_faults": sum(r.timing_fault for r in reads)}
        self.log.write(f"power_up period {period_ns:.4f} ns: " + ", ".join(f"{k} {v}" for k, v in result.items()) + "\n")
        for r in reads:
            self.log.write(f"    {log_line(r)}\n")
        self.log.flush()
        return result

    def fault_free(self, steps=SEARCH_STEPS, bracket=BRACKET, confirm=None):
        cycles, waves = self.long_run("estimate")
        times = read_times(cycles, waves, self.vdd)
        estimate = estimate_period(times)
        self.log.write(f"read times {', '.join(f'{t:.4f}' for t in times)} ns, estimate {estimate:.4f} ns\n")
        search = fault_free_period(self.passes, estimate, steps=steps, low_share=bracket[0], high_share=bracket[1])
        period = search.period_ns
        step = search.high_ns - search.low_ns
        for _ in range(CONFIRMS + 1):
            if self.clean(period, confirm):
                self.log.write(f"fault-free period {period:.4f} ns after {len(search.trials)} trials and its confirmation\n")
                self.log.flush()
                # one step below, the short sequence or the detection sequence itself faulted
                self.found = (period - step, period)
                return period
            period += step
        raise RuntimeError(f"the detection sequence still faults at {period - step:.4f} ns")


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench under signoff")


def report(run, **figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"runs = {run.count}")
    print(f"cycles = {run.cycles}")
    print(f"cpu_s = {run.cpu_s:.1f}")


A_SETUP_NS = 0.8  # latest arrival of A and RE before the rising edge, from the decoder bench at ss


def full(setup_ns=None):
    folder, vdd = environment()
    run = Run(folder=folder)
    with open(folder / "detect.log", "w") as log:
        bench = Bench(run, vdd, log, setup_ns)
        tff = bench.fault_free()
        powered = bench.power_up(tff)
        missed, false, faults = powered["missed_detections"], powered["false_errors"], 0
        for share in SWEEP:
            result = bench.with_replay(tff * share, f"sweep_{share:.2f}", expect_fault=share < 1.0)
            if share == SWEEP[-1]:
                shortest = result
            missed += result["missed_detections"]
            faults += result["timing_faults"]
            if share == 1.0:
                false += result["false_errors"]
        double = bench.with_replay(2 * tff, "double")
        missed += double["missed_detections"]
        false += double["false_errors"]
    if shortest["output_lead"] is None or shortest["so_after_zero"] is None:
        raise RuntimeError(f"no read at {SWEEP[-1]} of the fault-free period to time the outputs or SO's fall on")
    report(run, tff_ns=tff, missed_detections=missed, false_errors=false, timing_faults=faults,
           power_up_false_errors=powered["false_errors"], output_valid_share=shortest["output_lead"],
           so_after_zero_frac=shortest["so_after_zero"])


NOMINAL_RECORD = "detect_mc_nominal.txt"  # beside the samples' folders


def nominal_header(text):
    """A sample's header with the kit's plain sections in place of the mismatch ones, less its comments and
    its seed, which draw nothing without mismatch. Every sample of a corner then writes the same text."""
    lines = []
    for line in without_mismatch(text).split("\n"):
        if line.lstrip().startswith("*"):
            continue
        if line.lstrip().lower().startswith(".option"):
            line = re.sub(r"(?i)\s+seed\s*=\s*\S+", "", line)
            if line.strip().lower() == ".option":
                continue
        lines.append(line)
    return "\n".join(lines)


def inputs_key(header_text, vdd):
    """Digest of all that the corner's search reads: the nominal header, signoff's netlist, the design's
    netlists, the supply and the search's own settings."""
    digest = hashlib.sha256(header_text.encode())
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise RuntimeError("SIGNOFF_NETLIST must be set (run under signoff)")
    for path in [Path(netlist)] + [ROOT / level for level in LEVELS]:
        digest.update(path.read_bytes())
    settings = (vdd, LONG_PERIOD_NS, MISMATCH_BRACKET, MISMATCH_SEARCH_STEPS, MISMATCH_CONFIRM, CONFIRMS)
    digest.update(repr(settings).encode())
    return digest.hexdigest()


def shared_period(place, key, find):
    """The corner's fault-free period is the same in every sample. The first sample to take the lock finds it
    and records it in place with the key of its inputs; the others read it. A record of other inputs is
    found again and replaced, and a garbled record fails. Returns the period and whether it was read."""
    record = place / NOMINAL_RECORD
    with open(place / (NOMINAL_RECORD + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            fields = record.read_text().split()
            try:
                if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{64}", fields[0]):
                    raise ValueError
                period = float(fields[1])
                if not period > 0:
                    raise ValueError
            except ValueError:
                raise RuntimeError(f"{record} is not a record of a fault-free period: {record.read_text()!r}")
            if fields[0] == key:
                return period, True
        period = find()
        record.write_text(f"{key} {period!r}\n")
        return period, False


def mismatch():
    """The corner's fault-free period, found on its models without mismatch once for all samples, then this
    sample at a share of it."""
    folder, vdd = environment()
    if not os.environ.get("SIGNOFF_SEED"):
        raise SystemExit("detect_mc needs a mismatch sample: run it with a seed (--samples)")
    header = Path(os.environ["SIGNOFF_HEADER"])
    nominal = folder / "header_nominal.spice"
    nominal_text = nominal_header(header.read_text())
    nominal.write_text(nominal_text)
    run = Run(folder=folder)
    with open(folder / "detect_mc.log", "w") as log:
        corner = Bench(run, vdd, log, header=nominal)
        tff, reused = shared_period(folder.parent, inputs_key(nominal_text, vdd),
                                  lambda: corner.fault_free(MISMATCH_SEARCH_STEPS, MISMATCH_BRACKET, MISMATCH_CONFIRM))
        log.write(f"fault-free period of the corner {tff:.4f} ns, "
                  + ("read from an earlier sample's record\n" if reused else "found by this sample\n"))

        # The sample's own read time comes from its critical read in the alternate run at the share, whose
        # wordline is held through the window, so no run at a long period is needed for it.
        own = Bench(run, vdd, log)
        result = own.with_replay(tff * MISMATCH_SHARE, f"share_{MISMATCH_SHARE:.2f}", expect_fault=True)
        time = result["critical_read_ns"]
        if time is None:
            raise RuntimeError("the critical read's SO does not rise before its window closes")
    report(run, tff_ns=tff, read_time_ns=time, missed_detections=result["missed_detections"],
           timing_faults=result["timing_faults"], false_errors=result["false_errors"])


FINE_STEP_NS = 0.002
FINE_STEPS = 15  # each side of the fault-free period
# The sweep's 30 ps on either side must hold the boundary, where the detect row's four steps stop at about
# 0.1 ns at ss. The short sequence's boundary lies below the detection sequences' (the float run faults a
# few ps higher), so the refinement bisects the detection sequences themselves, to about 2 ps at ss.
FINE_REFINE_STEPS = 6


def fine():
    """2 ps steps across the fault-free period: missed detections, ERR without a fault, and precharge on a read
    that ends as a fault."""
    folder, vdd = environment()
    run = Run(folder=folder)
    totals = dict.fromkeys(("missed_detections", "false_errors", "precharge_on_faults", "timing_faults"), 0)
    with open(folder / "tff_sweep.log", "w") as log:
        bench = Bench(run, vdd, log)
        bench.fault_free()
        tff = bench.refine(FINE_REFINE_STEPS)
        for step in range(-FINE_STEPS, FINE_STEPS + 1):
            result = bench.with_replay(tff + step * FINE_STEP_NS, f"fine_{step:+03d}", expect_fault=step < 0)
            for name in totals:
                totals[name] += result[name]
    report(run, tff_ns=tff, **totals)


if __name__ == "__main__":
    commands = {"full": full, "mc": mismatch, "fine": fine, "late-address": lambda: full(A_SETUP_NS)}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: python3 -m nowmask.detect {{{'|'.join(commands)}}}")
    bench_command(commands[sys.argv[1]])
