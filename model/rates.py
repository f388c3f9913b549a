"""Read time of the critical 0-read and the port's three error rates against the clock period."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import cumulative_trapezoid

FLOAT_CELLS = 15  # idle cells on RBL besides the one being read
FLOAT_READS = 4  # longest run of 1-reads in the detection sequence, over which RBL floats
RATE_LIMIT = 0.001
TRIALS = 20000
SEED = 20240
GRID_STEPS = 4000  # periods between 0.25 and 1.25 of the model's fault-free period


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner. Times in ns, capacitance in fF, currents in uA (leakage in nA), volts in V."""

    vdd: float
    t_clk_to_rwl_ns: float
    c_rbl_ff: float
    v_trip: float
    v_trip_sigma: float
    i_cell_ua: float
    i_cell_sigma_ua: float
    i_keep_ua: float
    t_sense_ns: float
    t_setup_m_ns: float
    t_setup_close_ns: float
    float_volts: tuple  # RBL levels, highest first
    float_keeper_ua: tuple  # keeper current into a floating RBL at those levels
    float_leak_na: tuple  # leakage of one idle cell out of RBL at those levels

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            if not values or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                                 for v in values):
                raise ValueError(f"parameter {field.name} is {value!r}, not a finite number")
        for name in ("vdd", "c_rbl_ff", "v_trip", "i_cell_ua"):
            if not getattr(self, name) > 0:
                raise ValueError(f"parameter {name} must be positive, not {getattr(self, name)}")
        for name in ("v_trip_sigma", "i_cell_sigma_ua", "i_keep_ua"):
            if getattr(self, name) < 0:
                raise ValueError(f"parameter {name} must not be negative, not {getattr(self, name)}")
        if not 0 < self.v_trip < self.vdd:
            raise ValueError(f"trip point {self.v_trip} V lies outside the supply of {self.vdd} V")
        lengths = {len(self.float_volts), len(self.float_keeper_ua), len(self.float_leak_na)}
        if len(lengths) != 1 or len(self.float_volts) < 2:
            raise ValueError("the float curves need the same number of levels, at least two")
        if any(b >= a for a, b in zip(self.float_volts, self.float_volts[1:])):
            raise ValueError("float levels must fall from the first to the last")


# READ TIME
def discharge_ns(c_ff, swing_v, net_ua):
    """C dV / I, in ns for fF, V and uA; a current that does not discharge gives infinity."""
    net = np.asarray(net_ua, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        time = np.where(net > 0, c_ff * np.asarray(swing_v, dtype=float) / net, np.inf)
    return time if time.ndim else float(time)


def read_time(p, i_cell_ua, v_trip):
    """CLK at the port's pin to SO at 50% for the critical 0-read."""
    swing = p.vdd - np.asarray(v_trip)
    return p.t_clk_to_rwl_ns + discharge_ns(p.c_rbl_ff, swing, np.asarray(i_cell_ua) - p.i_keep_ua) + p.t_sense_ns


def access_time(p):
    """RWL at 50% to SO at 50% with the nominal current and trip point."""
    return access_ns(p.c_rbl_ff, p.vdd, p.v_trip, p.i_cell_ua, p.i_keep_ua, p.t_sense_ns)


def access_ns(c_rbl_ff, vdd, v_trip, i_cell_ua, i_keep_ua, t_sense_ns):
    return discharge_ns(c_rbl_ff, vdd - v_trip, i_cell_ua - i_keep_ua) + t_sense_ns


# FLOATING RBL
def float_crossing(p, v_trip, points=4001):
    """Time for the idle cells' leakage, against the keeper, to pull a floating RBL from VDD down to v_trip;
    infinity where the keeper holds RBL above it."""
    v_trip = np.asarray(v_trip, dtype=float)
    lowest = p.float_volts[-1]
    if np.any(v_trip < lowest):
        raise ValueError(f"trip point below the lowest float level ({lowest:.3f} V)")
    levels = np.linspace(p.vdd, lowest, points)
    ascending = np.asarray(p.float_volts[::-1])
    leak = np.interp(levels, ascending, np.asarray(p.float_leak_na[::-1]))
    keeper = np.interp(levels, ascending, np.asarray(p.float_keeper_ua[::-1]))
    net = FLOAT_CELLS * leak * 1e-3 - keeper
    held = np.nonzero(net <= 0)[0]
    reach = held[0] if len(held) else points  # levels that leakage reaches; the keeper wins from here down
    result = np.full(v_trip.shape, np.inf)
    result[v_trip >= p.vdd] = 0.0
    if reach > 1:
        # levels fall, so the integral over them runs negative
        times = -p.c_rbl_ff * cumulative_trapezoid(1 / net[:reach], levels[:reach], initial=0.0)
        inside = (v_trip >= levels[reach - 1]) & (v_trip < p.vdd)
        result[inside] = np.interp(v_trip[inside], levels[:reach][::-1], times[::-1])
    return result


def float_outcomes(p, crossing_ns, period_ns):
    """Missed detections and false errors over FLOAT_READS 1-reads, RBL precharged at the first rising edge.
    A crossing before a read's falling edge less the setup of M lets M_D fire in time and precharge freeze SO
    high, so that 1-read returns 0 with ERR low. A crossing inside the window raises ERR on a read without a
    timing fault. A crossing too late for the ERR flop spills into the next read's high half."""
    crossing_ns = np.asarray(crossing_ns, dtype=float)
    read = np.full(crossing_ns.shape, np.inf)
    phase = np.full(crossing_ns.shape, np.inf)
    finite = np.isfinite(crossing_ns)
    read[finite] = np.floor(crossing_ns[finite] / period_ns)
    phase[finite] = crossing_ns[finite] - read[finite] * period_ns
    inside = read < FLOAT_READS
    sample = period_ns / 2 - p.t_setup_m_ns
    close = period_ns - p.t_setup_close_ns
    missed = inside & ((phase < sample) | ((phase >= close) & (read + 1 < FLOAT_READS)))
    false = inside & (phase >= sample) & (phase < close)
    return missed, false


# RATES
def draws(p, trials=TRIALS, seed=SEED):
    """Cell current and trip point of each trial, from their measured spread."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise ValueError(f"trial count {trials!r} is not a positive whole number")
    rng = np.random.default_rng(seed)
    return rng.normal(p.i_cell_ua, p.i_cell_sigma_ua, trials), rng.normal(p.v_trip, p.v_trip_sigma, trials)


@dataclass(frozen=True)
class Rates:
    period_ns: np.ndarray
    timing_faults: np.ndarray
    false_errors: np.ndarray
    missed_detections: np.ndarray


def rates(p, periods_ns, i_cell_ua, v_trip):
    """Share of trials with a timing fault, a false error and a missed detection at each period."""
    periods = np.asarray(periods_ns, dtype=float)
    if periods.ndim != 1 or len(periods) == 0 or not np.all(periods > 0):
        raise ValueError("periods must be a non-empty list of positive values")
    t_read = read_time(p, i_cell_ua, v_trip)
    crossing = float_crossing(p, v_trip)
    ordered = np.sort(t_read)
    trials = len(t_read)
    tf, fe, md = (np.zeros(len(periods)) for _ in range(3))
    for index, period in enumerate(periods):
        late = t_read > period - p.t_setup_close_ns
        float_missed, float_false = float_outcomes(p, crossing, period)
        tf[index] = (trials - np.searchsorted(ordered, period / 2 - p.t_setup_m_ns, side="right")) / trials
        md[index] = np.count_nonzero(late | float_missed) / trials
        fe[index] = np.count_nonzero(float_false) / trials
    return Rates(periods, tf, fe, md)


def passing_period(periods_ns, rate, limit=RATE_LIMIT):
    """The period where a rate that grows as the period shrinks passes the limit: the shortest period of the
    grid above every period whose rate exceeds it. The grid may come in any order."""
    periods = np.asarray(periods_ns, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if periods.shape != rate.shape or periods.ndim != 1 or len(periods) < 2:
        raise ValueError("periods and rates must be equal lists of two or more")
    if not (np.all(np.isfinite(periods)) and np.all(np.isfinite(rate))):
        raise ValueError("periods and rates must be numbers")
    failing = periods[rate > limit]
    if len(failing) == 0:
        raise ValueError(f"the rate stays at or below {limit} down to {periods.min():.4f} ns")
    worst = failing.max()
    above = periods[periods > worst]
    if len(above) == 0:
        raise ValueError(f"the rate is above {limit} at the longest period, {worst:.4f} ns")
    return float(above.min())


def fault_free_period(p, t_read):
    """Shortest period at which no trial has a timing fault."""
    slowest = float(np.max(t_read))
    if not math.isfinite(slowest):
        raise ValueError("a trial's cell current does not beat the keeper, so its read never completes")
    return 2 * (slowest + p.t_setup_m_ns)


def figures(p, trials=TRIALS, seed=SEED):
    """The model's figures at one corner."""
    i_cell, v_trip = draws(p, trials, seed)
    t_read = read_time(p, i_cell, v_trip)
    tff = fault_free_period(p, t_read)
    grid = np.linspace(0.25 * tff, 1.25 * tff, GRID_STEPS + 1)
    swept = rates(p, grid, i_cell, v_trip)
    tf_period = passing_period(grid, swept.timing_faults)
    md_period = passing_period(grid, swept.missed_detections)
    long = rates(p, [4 * tff], i_cell, v_trip)
    return {
        "model_access_ns": access_time(p),
        "model_read_ns": float(read_time(p, p.i_cell_ua, p.v_trip)),
        "model_tff_ns": tff,
        "tf_period_ns": tf_period,
        "md_period_ns": md_period,
        "md_to_tf_period_ratio": md_period / tf_period,
        "false_error_rate_4x": float(long.false_errors[0]),
        "missed_detection_rate_4x": float(long.missed_detections[0]),
    }
