"""Timing faults, missed detections and false errors from sampled port waveforms."""

from dataclasses import dataclass, replace

import numpy as np

from .program import closing_period, edges
from .protocol import IN_FLIGHT

FIRM, CLEAN = 0.8, 0.2  # shares of VDD: a firm high is above FIRM, a clean low under CLEAN
DECISION_LEAD_NS = 0.05  # F and the rails are read this long before the store's clock closes the window


@dataclass(frozen=True)
class Waves:
    """Sampled node voltages on one time axis (ns), keyed by signal name."""

    time: np.ndarray
    signals: dict

    def at(self, name, time_ns):
        if name not in self.signals:
            raise KeyError(f"signal {name} is missing from the waveform")
        if not self.time[0] <= time_ns <= self.time[-1]:
            raise ValueError(f"sample at {time_ns:.3f} ns lies outside the waveform ({self.time[0]:.3f} to {self.time[-1]:.3f} ns)")
        volts = float(np.interp(time_ns, self.time, self.signals[name]))
        if not np.isfinite(volts):
            raise ValueError(f"{name} at {time_ns:.3f} ns is not a number")
        return volts


@dataclass(frozen=True)
class Read:
    """One read, with F and the rails just before its window closes, DOUT and ERR at the controller's edge."""

    index: int  # cycle of the program
    row: int
    stored: int
    vdd: float
    f: float
    md: float
    mn: float
    dout: float
    err: float
    squashed: bool
    accepted: bool = False  # set by sample(), which sees the reads before this one

    def high(self, volts):
        return volts > FIRM * self.vdd

    def low(self, volts):
        return volts < CLEAN * self.vdd

    @property
    def decision(self):
        """1 for M_N, 0 for M_D, None when neither rail is firm against a clean other."""
        if self.high(self.mn) and self.low(self.md):
            return 1
        if self.high(self.md) and self.low(self.mn):
            return 0
        return None

    @property
    def timing_fault(self):
        late = self.stored == 0 and not self.high(self.f)
        wrong = (self.stored == 1 and self.high(self.md)) or (self.decision is not None and self.decision != self.stored)
        return late or wrong

    @property
    def err_high(self):
        """ERR as the controller registers it; mid-rail is taken as low."""
        return self.high(self.err)

    @property
    def err_asserted(self):
        """ERR as a false error counts it, so that mid-rail counts against the port."""
        return not self.low(self.err)

    @property
    def dout_right(self):
        return self.high(self.dout) if self.stored else self.low(self.dout)

    @property
    def missed(self):
        return self.accepted and not self.dout_right

    @property
    def false_error(self):
        return not self.squashed and not self.timing_fault and self.err_asserted


def accepted(reads):
    """The controller accepts read n unless it is squashed or ERR of read n, n-1 or n-2 is registered high.
    ERR of a squashed read is ignored, because its data is dropped anyway."""
    high = {read.index for read in reads if read.err_high and not read.squashed}
    return [replace(read, accepted=not read.squashed and not any(read.index - back in high for back in range(IN_FLIGHT + 1)))
            for read in reads]


def crossing(time, values, threshold, start, stop):
    """First rising crossing of threshold between start and stop, or None."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window]
    above = np.nonzero((v[1:] >= threshold) & (v[:-1] < threshold))[0]
    if len(above) == 0:
        return None
    k = above[0]
    return float(t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def closing_edge(waves, timing, index, vdd):
    """Rising edge of the port's buffered clock (the store's CLK) that closes the window of cycle `index`.
    The buffer delays it by 0.1 to 0.3 ns after the source edge, which matters against F's own delay."""
    if "clk" not in waves.signals:
        raise KeyError("signal clk is missing from the waveform")
    edge = crossing(waves.time, waves.signals["clk"], vdd / 2, timing.rise[index + 1], timing.fall[index + 1])
    if edge is None:
        raise ValueError(f"no rising edge of the buffered clock after {timing.rise[index + 1]:.3f} ns")
    return edge


def sample(cycles, waves, stored, vdd):
    """One Read for each cycle with RE high. F and the rails of read k are taken just before the store's
    clock closes its window, DOUT and ERR at falling edge k+1 of the source, where the controller registers
    them."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not positive")
    timing = edges(cycles)
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.row is None:
            continue
        close = closing_edge(waves, timing, index, vdd) - DECISION_LEAD_NS
        edge = timing.fall[index + 1]
        reads.append(Read(
            index=index,
            row=cycle.row,
            stored=stored[cycle.row],
            vdd=vdd,
            f=waves.at("f", close),
            md=waves.at("md", close),
            mn=waves.at("mn", close),
            dout=waves.at("dout", edge),
            err=waves.at("err", edge),
            squashed=cycle.squashed,
        ))
    return accepted(reads)


def count(reads):
    counted = [read for read in reads if not read.squashed]
    return {
        "reads": len(counted),
        "timing_faults": sum(read.timing_fault for read in counted),
        "detected": sum(read.timing_fault and read.err_high for read in counted),
        "missed_detections": sum(read.missed for read in counted),
        "false_errors": sum(read.false_error for read in counted),
        "accepted": sum(read.accepted for read in counted),
    }


def precharge_on_faults(cycles, waves, reads, vdd):
    """Counted 0-reads that M decided "not discharged" yet saw PCB below VDD/2 in their low half, which would
    mask the late discharge."""
    timing = edges(cycles)
    found = 0
    for read in reads:
        if read.squashed or read.decision != 1 or read.stored != 0:
            continue
        window = (waves.time >= timing.fall[read.index]) & (waves.time <= timing.rise[read.index + 1])
        if window.any() and waves.signals["pcb"][window].min() < vdd / 2:
            found += 1
    return found


def log_line(read):
    return (f"cycle {read.index} row {read.row} stored {read.stored} f {read.f:.3f} md {read.md:.3f} mn {read.mn:.3f} "
            f"dout {read.dout:.3f} err {read.err:.3f} squashed {int(read.squashed)} accepted {int(read.accepted)} "
            f"tf {int(read.timing_fault)}")


def _last_outside(time, values, low, high, start, stop):
    """Last sample time in [start, stop] at which values lay outside [low, high], or None."""
    window = (time >= start) & (time <= stop)
    outside = window & ((values < low) | (values > high))
    return float(time[outside][-1]) if outside.any() else None


def period_at(cycles, index):
    """Period of cycle `index`, the trailing cycle that closes the last window included."""
    return cycles[index].period_ns if index < len(cycles) else closing_period(cycles)


def output_lead(cycles, waves, reads, vdd):
    """Least lead, as a share of the period of the cycle that holds the controller's edge, with which DOUT and ERR of a counted read had settled
    within 0.2 VDD of the rail that they show at the controller's edge. Outputs that are mid-rail there
    are left to the missed-detection count. None if no read qualifies."""
    timing = edges(cycles)
    leads = []
    for read in reads:
        if read.squashed:
            continue
        edge = timing.fall[read.index + 1]
        start = timing.rise[read.index + 1]
        for name in ("dout", "err"):
            level = waves.at(name, edge)
            if level > FIRM * vdd:
                band = (FIRM * vdd, np.inf)
            elif level < CLEAN * vdd:
                band = (-np.inf, CLEAN * vdd)
            else:
                continue
            settled = _last_outside(waves.time, waves.signals[name], *band, start, edge)
            lead = edge - (start if settled is None else settled)
            leads.append(lead / period_at(cycles, read.index + 1))
    return min(leads) if leads else None


def so_after_zero(cycles, waves, reads, vdd):
    """Highest SO, as a share of VDD, at the buffered clock's falling edge of a counted 1-read that follows a
    0-read whose F was set. None if no read qualifies."""
    if "so" not in waves.signals or "clk" not in waves.signals:
        raise KeyError("SO and the buffered clock must be in the waveform")
    timing = edges(cycles)
    by_index = {read.index: read for read in reads}
    levels = []
    for read in reads:
        before = by_index.get(read.index - 1)
        if read.squashed or read.stored != 1 or before is None or before.stored != 0 or not before.high(before.f):
            continue
        fall = crossing(waves.time, -waves.signals["clk"], -vdd / 2, timing.fall[read.index], timing.rise[read.index + 1])
        if fall is None:
            raise ValueError(f"no falling edge of the buffered clock after {timing.fall[read.index]:.3f} ns")
        levels.append(waves.at("so", fall) / vdd)
    return max(levels) if levels else None
