"""Supply sag bench: the lowest supply, held over the reads, that keeps zero missed detections at 0.6 of the
fault-free period of the unsagged supply."""

from dataclasses import dataclass, field

from .balance import bisect
from .detect import Bench, ReplayNotDone, environment, report
from .program import edges, idle, read
from .reads import count, log_line, sample
from .spice import CRITICAL_ROW, DETECTION, ONE_ROW, Run, simulate

PERIOD_SHARE = 0.6
LOWEST_VDD = 0.9  # the specification's range ends here
STEPS = 6  # 1.6 mV at ss 1.0 V, 6.6 mV at ff 1.32 V


def program(period_ns):
    """1-reads around two critical 0-reads, after a cycle with RE low."""
    return [idle(period_ns)] + [read(period_ns, row) for row in (ONE_ROW, CRITICAL_ROW, ONE_ROW, CRITICAL_ROW, ONE_ROW)]


def supply(cycles, vdd, level):
    """PWL of a supply that falls from vdd to level over the first read's low half and stays there."""
    if not LOWEST_VDD <= level <= vdd:
        raise ValueError(f"sagged supply {level} V lies outside {LOWEST_VDD} to {vdd} V")
    first = next((index for index, cycle in enumerate(cycles) if cycle.row is not None), None)
    if first is None:
        raise ValueError("the program holds no read to sag the supply after")
    timing = edges(cycles)
    return (f"PWL(0 {vdd:.6g} {timing.fall[first]:.4f}n {vdd:.6g} "
            f"{timing.rise[first + 1]:.4f}n {level:.6g} {timing.end_ns:.4f}n {level:.6g})")


class SaggedBench(Bench):
    """The detect bench's replay protocol on a sagged supply. Reads are judged against the sagged level,
    since the controller and the port's outputs share it."""

    def __init__(self, run, vdd, log, level):
        super().__init__(run, vdd, log)
        self.level = level

    def simulate(self, cycles, name, start=DETECTION, stored=None):
        waves = simulate(cycles, start, self.vdd, self.run, name, supply=supply(cycles, self.vdd, self.level))
        return waves, sample(cycles, waves, stored or start.bits(), self.level)


@dataclass
class Outcome:
    missed: int | None  # None when a replay still raised ERR after the last pass
    reads: list = field(default_factory=list)

    @property
    def clean(self):
        return self.missed == 0


def judge(run, vdd, log, period_ns, level):
    bench = SaggedBench(run, vdd, log, level)
    name = f"sag_{level:.4f}"
    try:
        reads = bench.protocol(program(period_ns), name, expect_fault=False)[2]
    except ReplayNotDone as stuck:
        log.write(f"{name}: {stuck}\n")
        return Outcome(None)
    outcome = Outcome(count(reads)["missed_detections"], reads)
    log.write(f"{name}: {outcome.missed} missed detections\n")
    for r in reads:
        log.write(f"    {log_line(r)}\n")
    log.flush()
    return outcome


@dataclass
class Sag:
    clean_v: float  # lowest level run that kept zero missed detections
    failing_v: float | None  # highest level run that did not, None if none did down to LOWEST_VDD
    failing: Outcome | None


def lowest_clean_level(outcome_at, vdd, steps=STEPS):
    """Bisection of the held level between vdd and LOWEST_VDD. The unsagged end must keep zero misses; when
    the lowest end keeps them too, the whole range is clean and nothing is bisected."""
    outcomes = {}

    def clean(level):
        outcomes[level] = outcome_at(level)
        return outcomes[level].clean

    if not clean(vdd):
        raise RuntimeError(f"the unsagged supply ({vdd} V) already misses detections or keeps replaying")
    if clean(LOWEST_VDD):
        return Sag(LOWEST_VDD, None, None)
    _, level, failing = bisect(clean, vdd, LOWEST_VDD, steps)
    return Sag(level, failing, outcomes[failing])


def sag_percent(vdd, level):
    return 100 * (vdd - level) / vdd


def main():
    folder, vdd = environment()
    run = Run(folder=folder)
    with open(folder / "sag.log", "w") as log:
        tff = Bench(run, vdd, log).fault_free()
        period = PERIOD_SHARE * tff
        log.write(f"sagged runs at {period:.4f} ns\n")
        sag = lowest_clean_level(lambda level: judge(run, vdd, log, period, level), vdd)
    figures = {"tff_ns": tff, "period_ns": period, "clean_level_v": sag.clean_v,
               "largest_sag_pct": sag_percent(vdd, sag.clean_v)}
    if sag.failing_v is None:
        figures["whole_range_clean"] = 1
    elif sag.failing.missed is None:
        figures["failing_level_v"] = sag.failing_v
        figures["failing_replays_stuck"] = 1
    else:
        figures["failing_level_v"] = sag.failing_v
        figures["failing_missed_detections"] = sag.failing.missed
    report(run, **figures)


if __name__ == "__main__":
    main()
