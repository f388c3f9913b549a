import numpy as np
import pytest

from nowmask.program import edges, idle, read
from nowmask.reads import Waves, count, disagreements, first_unhandled_error, level, precharge_on_faults, sample

VDD = 1.2
PERIOD = 10.0


def synthetic(cycles, decisions, errors, douts=None, precharged=()):
    """Waves where read k decides decisions[k] in its low half and raises ERR for errors[k] in the next period,
    from T/4 after the rising edge that closes its window until the rising edge after that."""
    timing = edges(cycles)
    time = np.arange(0.0, timing.end_ns + 0.01, 0.01)
    md = np.zeros_like(time)
    mn = np.zeros_like(time)
    dout = np.zeros_like(time)
    err = np.zeros_like(time)
    pcb = np.full_like(time, VDD)
    douts = douts or decisions
    for index in decisions:
        low = (time >= timing.fall[index] + 0.1) & (time < timing.rise[index + 1] + 0.05)
        if decisions[index] == 1:
            mn[low] = VDD
        elif decisions[index] == 0:
            md[low] = VDD
        if decisions[index] == 0 or index in precharged:
            pcb[(time >= timing.fall[index] + 0.2) & (time < timing.rise[index + 1])] = 0.0
        valid = (time >= timing.fall[index] + 0.1) & (time < timing.fall[index + 1] + 0.1)
        dout[valid] = VDD * (douts[index] or 0)
        if errors.get(index):
            period = timing.rise[index + 2] - timing.rise[index + 1] if index + 2 < len(timing.rise) else PERIOD
            held = (time >= timing.rise[index + 1] + period / 4) & (time < timing.rise[index + 1] + period)
            err[held] = VDD
    return Waves(time=time, signals={"md": md, "mn": mn, "dout": dout, "err": err, "pcb": pcb})


def program():
    return [idle(PERIOD), read(PERIOD, 0), read(PERIOD, 15), read(PERIOD, 0), read(PERIOD, 15)]


STORED = {row: int(row == 0) for row in range(16)}


def test_clean_reads_count_nothing():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {})
    reads = sample(cycles, waves, STORED, VDD)
    assert [r.decision for r in reads] == [1, 0, 1, 0]
    assert count(reads) == {"reads": 4, "timing_faults": 0, "detected": 0, "missed_detections": 0, "false_errors": 0}


def test_fault_with_error_is_detected_and_without_is_missed():
    cycles = program()
    # read 2 of cell B decides 1 (a timing fault) and raises ERR; read 4 decides 1 with no ERR
    waves = synthetic(cycles, {1: 1, 2: 1, 3: 1, 4: 1}, {2: 1})
    result = count(sample(cycles, waves, STORED, VDD))
    assert result["timing_faults"] == 2
    assert result["detected"] == 1
    assert result["missed_detections"] == 1
    assert result["false_errors"] == 0


def test_error_is_sampled_at_the_next_falling_edge():
    cycles = program()
    # ERR of read 1 (no fault) is a false error; if ERR were read at the wrong edge it would land on read 2 or on none
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {1: 1})
    reads = sample(cycles, waves, STORED, VDD)
    assert [r.err for r in reads] == [1, 0, 0, 0]
    assert count(reads)["false_errors"] == 1


def test_rails_are_not_swapped():
    cycles = program()
    waves = synthetic(cycles, {1: 0, 2: 0, 3: 1, 4: 1}, {})
    reads = sample(cycles, waves, STORED, VDD)
    assert [r.decision for r in reads] == [0, 0, 1, 1]
    assert [r.timing_fault for r in reads] == [True, False, False, True]


def test_dout_that_disagrees_is_a_missed_detection():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {}, douts={1: 1, 2: 1, 3: 1, 4: 0})
    assert count(sample(cycles, waves, STORED, VDD))["missed_detections"] == 1


def test_unresolved_decision_is_a_timing_fault():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: None, 3: 1, 4: 0}, {})
    reads = sample(cycles, waves, STORED, VDD)
    assert reads[1].decision is None and reads[1].timing_fault
    assert count(reads)["missed_detections"] == 1


def test_squashed_read_is_not_counted():
    cycles = program()
    cycles[3] = cycles[3].__class__(PERIOD, 0, squashed=True)
    waves = synthetic(cycles, {1: 1, 2: 1, 3: 0, 4: 0}, {2: 1})
    reads = sample(cycles, waves, STORED, VDD)
    assert count(reads)["reads"] == 3
    assert count(reads)["missed_detections"] == 0
    assert first_unhandled_error(cycles, reads) is None


def test_first_unhandled_error():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: 1, 3: 0, 4: 0}, {2: 1})
    assert first_unhandled_error(cycles, sample(cycles, waves, STORED, VDD)) == 2


def test_mid_rail_level_is_neither():
    assert level(0.6, 1.2) is None
    assert level(0.1, 1.2) == 0
    assert level(1.0, 1.2) == 1


def test_missing_signal_fails():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {})
    del waves.signals["err"]
    with pytest.raises(KeyError):
        sample(cycles, waves, STORED, VDD)


def test_garbled_signal_fails():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {})
    waves.signals["md"][:] = np.nan
    with pytest.raises(ValueError):
        sample(cycles, waves, STORED, VDD)


def test_short_waveform_fails():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {})
    cut = Waves(time=waves.time[:500], signals={k: v[:500] for k, v in waves.signals.items()})
    with pytest.raises(ValueError):
        sample(cycles, cut, STORED, VDD)


def test_dout_against_decision():
    cycles = program()
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {}, douts={1: 1, 2: 1, 3: 0, 4: 0})
    assert disagreements(sample(cycles, waves, STORED, VDD)) == 2


def test_precharge_pulse_on_a_fault_read_is_counted():
    cycles = program()
    # read 2 (cell B) decides "not discharged" but PCB still pulses; read 4 decides it with no pulse
    waves = synthetic(cycles, {1: 1, 2: 1, 3: 1, 4: 1}, {2: 1, 4: 1}, precharged=(2,))
    reads = sample(cycles, waves, STORED, VDD)
    assert precharge_on_faults(cycles, waves, reads, VDD) == 1
    # the pulse of a correct 0-read is normal precharge
    clean = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {})
    assert precharge_on_faults(cycles, clean, sample(cycles, clean, STORED, VDD), VDD) == 0


def test_dout_is_taken_at_the_falling_edge_after_the_window():
    cycles = program()
    timing = edges(cycles)
    waves = synthetic(cycles, {1: 1, 2: 0, 3: 1, 4: 0}, {})
    # DOUT of read 2 (a 0) settles only after the rising edge that closes its window, yet before the falling edge
    late = (waves.time >= timing.fall[2]) & (waves.time < timing.rise[3] + 0.2)
    waves.signals["dout"][late] = VDD
    reads = sample(cycles, waves, STORED, VDD)
    assert reads[1].dout == 0
    assert count(reads)["missed_detections"] == 0
