"""Counting timing faults, missed detections and false errors from sampled port waveforms."""

from dataclasses import dataclass

import numpy as np

from .program import edges

LOW, HIGH = 0.3, 0.7  # share of VDD that a clean logic level must be under or over
DECISION_LEAD_NS = 0.05  # the rails are read this long before the rising edge that closes the window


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
        return float(np.interp(time_ns, self.time, self.signals[name]))


def level(volts, vdd):
    """1, 0, or None for a level between the clean bands."""
    if not np.isfinite(volts):
        raise ValueError(f"voltage {volts} is not a number")
    if volts > HIGH * vdd:
        return 1
    if volts < LOW * vdd:
        return 0
    return None


@dataclass(frozen=True)
class Read:
    index: int  # cycle of the program
    row: int
    stored: int
    decision: int | None  # 1 when M_N fired, 0 when M_D fired, None when neither or both
    dout: int | None
    err: int | None
    squashed: bool

    @property
    def timing_fault(self):
        return self.decision != self.stored

    @property
    def missed(self):
        if self.squashed or self.err == 1:
            return False
        return self.timing_fault or self.dout != self.stored

    @property
    def false_error(self):
        return not self.squashed and self.err != 0 and not self.timing_fault


def sample(cycles, waves, stored, vdd):
    """One Read for each cycle with RE high.

    The rails of read k are taken just before rising edge k+1, where the window closes and the store resets.
    DOUT and ERR are taken at falling edge k+1, where the replay controller samples them.
    """
    timing = edges(cycles)
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.row is None:
            continue
        close = timing.rise[index + 1] - DECISION_LEAD_NS
        md = level(waves.at("md", close), vdd)
        mn = level(waves.at("mn", close), vdd)
        decision = 1 if (mn, md) == (1, 0) else 0 if (mn, md) == (0, 1) else None
        reads.append(Read(
            index=index,
            row=cycle.row,
            stored=stored[cycle.row],
            decision=decision,
            dout=level(waves.at("dout", timing.fall[index + 1]), vdd),
            err=level(waves.at("err", timing.fall[index + 1]), vdd),
            squashed=cycle.squashed,
        ))
    return reads


def count(reads):
    counted = [read for read in reads if not read.squashed]
    return {
        "reads": len(counted),
        "timing_faults": sum(read.timing_fault for read in counted),
        "detected": sum(read.timing_fault and read.err == 1 for read in counted),
        "missed_detections": sum(read.missed for read in counted),
        "false_errors": sum(read.false_error for read in counted),
    }


def first_unhandled_error(cycles, reads):
    """Index of the first read that raised ERR and is not followed by its squash, or None."""
    for read in reads:
        if read.squashed or read.err == 0:
            continue
        if read.index + 1 == len(cycles):
            continue  # the program ends here, so nothing follows to squash or replay
        if not cycles[read.index + 1].squashed:
            return read.index
    return None


def disagreements(reads):
    """Reads whose DOUT differs from the store's decision where it is sampled."""
    return sum(read.decision is not None and read.dout != read.decision for read in reads if not read.squashed)


def precharge_on_faults(cycles, waves, reads, vdd):
    """Reads that end as a timing fault (decision "not discharged" on a 0-read) yet saw PCB below VDD/2 in
    their low half, which would mask the late discharge."""
    timing = edges(cycles)
    count = 0
    for read in reads:
        if read.squashed or read.decision != 1 or read.stored != 0:
            continue
        window = (waves.time >= timing.fall[read.index]) & (waves.time <= timing.rise[read.index + 1])
        if window.any() and waves.signals["pcb"][window].min() < vdd / 2:
            count += 1
    return count
