"""Fault-free period by a bracketed bisection with a fixed count of steps."""

from dataclasses import dataclass, field


@dataclass
class Search:
    low_ns: float  # fails
    high_ns: float  # passes
    trials: list = field(default_factory=list)  # (period, passed) in the order run

    @property
    def period_ns(self):
        return self.high_ns


def fault_free_period(passes, estimate_ns, steps=6, low_share=0.6, high_share=1.5, widen=2):
    """Shortest period with no timing fault, to within (high - low) / 2**steps.

    `passes(period)` runs the detection sequence and says whether it had no timing fault. The bracket is
    [low_share, high_share] times the estimate. An end of the bracket is run only when no step of the
    bisection landed on its side; if it then turns out wrong, the bracket moves by one width and the
    bisection is done again, at most `widen` times.
    """
    if not estimate_ns > 0:
        raise ValueError(f"estimate {estimate_ns} ns is not positive")
    search = Search(low_ns=estimate_ns * low_share, high_ns=estimate_ns * high_share)

    def run(period):
        result = bool(passes(period))
        search.trials.append((period, result))
        return result

    for _ in range(widen + 1):
        low, high = search.low_ns, search.high_ns
        low_failed = high_passed = False
        for _ in range(steps):
            middle = (search.low_ns + search.high_ns) / 2
            if run(middle):
                search.high_ns, high_passed = middle, True
            else:
                search.low_ns, low_failed = middle, True
        if not high_passed and not run(high):
            search.low_ns, search.high_ns = high, high * high_share / low_share
            continue
        if not low_failed and run(low):
            search.low_ns, search.high_ns = low * low_share / high_share, low
            continue
        return search
    raise RuntimeError(f"no fault-free period found between {search.low_ns:.3f} and {search.high_ns:.3f} ns")
