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

    `passes(period)` runs the detection sequence and says whether it had no timing fault. The bracket
    [low_share, high_share] times the estimate is checked at both ends and widened at most `widen` times.
    """
    if not estimate_ns > 0:
        raise ValueError(f"estimate {estimate_ns} ns is not positive")
    search = Search(low_ns=estimate_ns * low_share, high_ns=estimate_ns * high_share)

    def run(period):
        result = bool(passes(period))
        search.trials.append((period, result))
        return result

    for _ in range(widen + 1):
        if run(search.high_ns):
            break
        search.low_ns, search.high_ns = search.high_ns, search.high_ns * high_share
    else:
        raise RuntimeError(f"no passing period up to {search.low_ns:.3f} ns")
    for _ in range(widen + 1):
        if not run(search.low_ns):
            break
        search.high_ns, search.low_ns = search.low_ns, search.low_ns * low_share
    else:
        raise RuntimeError(f"every period down to {search.high_ns:.3f} ns passes")

    for _ in range(steps):
        middle = (search.low_ns + search.high_ns) / 2
        if run(middle):
            search.high_ns = middle
        else:
            search.low_ns = middle
    return search
