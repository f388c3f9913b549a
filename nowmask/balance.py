"""Balance bench: the start of colcore's critical discharge bisected to the balance of M and then of F."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .idle import IDLE_ROWS
from .program import EDGE_NS, edges, idle, read
from .reads import DECISION_LEAD_NS, Waves
from .spice import (RETRY_OPTIONS, ROOT, STORE_NOT_DISCHARGED, Run, bench_command, core, drawn_core, idle_far_cells,
                    read_wrdata, run_ngspice, transient)

LONG_PERIOD_NS = 10.0
FAULT_FREE_BRACKET = (1.7, 4.5)  # shares of the CLK to SO time; the lean store's fault-free period lies at 3.0 to 3.5 on the drawn core
FAULT_FREE_STEPS = 6
STEP_UPS = 2  # the detection program may raise the slow start's period by this many last steps
PERIOD_SHARE = 0.6  # of the fault-free period, the shortest period of the detection range
STEPS = 12  # for each balance
EARLY_SO_SHARE = 0.05  # early bracket end: SO of the 0-read crosses VDD/2 this share of the period after its edge, early enough for M behind the drawn look-back
SIDE_ROW = 15  # the side decoder raises the far row, as the port's critical read does
CRITICAL_CELL, ONE_CELL = 0, 1  # colcore's cells: cell 0 holds 0, cell 1 holds 1
STORED = {CRITICAL_CELL: 0, ONE_CELL: 1}
ARRAY_ROWS = range(2, 16)

# CONTROLLER
ERR_HIGH = 0.8  # ERR counts as high only above this share of VDD
DOUT_LOW, DOUT_HIGH = 0.2, 0.8  # a DOUT between them is neither value
FIRM, CLEAN = 0.8, 0.2  # a rail that fired cleanly is above FIRM with the other under CLEAN
EDGE_SEARCH_NS = 0.8  # CLK at colcore follows its ideal source through the kit buffer and clkbuf within this,
                      # so each run goes on this long past the program's end

def inner(net, flat=True):
    """A net inside colcore, instanced here as xdut."""
    return core(net, flat, instance="xdut")


def probes(flat=True):
    return {
        "clk": "v(clk)",
        "rwl0": "v(rwl0)",
        "rbl": "v(rbl)",
        "so": "v(so)",
        "md": f"v({inner('xstore.md', flat)})",
        "mn": f"v({inner('xstore.mn', flat)})",
        "f": f"v({inner('xstore.f', flat)})",
        "pcb": f"v({inner('pcb', flat)})",
        "fclk": f"v({inner('xstore.fclk', flat)})",
        "dout": "v(dout)",
        "err": "v(err)",
    }


PROBES = probes()


# PROGRAM
def program(period_ns):
    """Idle cycle, 0-read of cell 0, 1-read of cell 1; edges() adds the cycle that closes the last window."""
    return [idle(period_ns), read(period_ns, CRITICAL_CELL), read(period_ns, ONE_CELL)]


def pwl(points, vdd):
    return " ".join(f"{time:.5f}n {vdd * value:.6g}" for time, value in points)


def pulse(start, stop):
    return [(0.0, 0), (start, 0), (start + EDGE_NS, 1), (stop, 1), (stop + EDGE_NS, 0)]


def sources(period_ns, delay_ns, vdd):
    """CLK, RWL0 from its rising edge plus delay_ns (negative reaches into the idle cycle) to the next rising
    edge, and RWL1 for the cycle after."""
    timing = edges(program(period_ns))
    clock = [(0.0, 0)]
    for rise, fall in zip(timing.rise, timing.fall):
        clock += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    start = timing.rise[1] + delay_ns
    if not timing.rise[0] + EDGE_NS < start < timing.rise[2] - EDGE_NS:
        raise ValueError(f"RWL0 delay {delay_ns:.4f} ns starts outside the idle cycle and the read's own cycle")
    lines = [
        f"Vclk clk_src 0 PWL({pwl(clock, vdd)})",
        f"Vrwl0 rwl0_src 0 PWL({pwl(pulse(start, timing.rise[2]), vdd)})",
        f"Vrwl1 rwl1_src 0 PWL({pwl(pulse(timing.rise[2], timing.rise[3]), vdd)})",
    ]
    return "\n".join(lines), timing


def initial_conditions(vdd, flat=True, far=0):
    """Cells, RBL high and the store decided "not discharged", in the low half before the first edge. The far
    cells hold `far`: 0 for the detection program, 1 for the slow start."""
    bits = {**STORED, **{row: far for row in ARRAY_ROWS}}
    lines = []
    for row, bit in bits.items():
        if row in IDLE_ROWS[1:]:
            continue  # merged into row 2's cell
        q, qb = (inner(f"xcell{row}.{node}", flat) for node in ("q", "qb")) if row < 2 else (f"xarr.xcell{row}.q", f"xarr.xcell{row}.qb")
        lines.append(f".ic v({q})={bit * vdd:.6g} v({qb})={(1 - bit) * vdd:.6g}")
    ports = {"pcb": inner("pcb", flat), "dout": "dout"}
    store = [f"v({ports.get(node, inner('xstore.' + node, flat))})={level * vdd:.6g}" for node, level in STORE_NOT_DISCHARGED.items()]
    lines.append(".ic " + " ".join(store))
    lines.append(f".ic v(rbl)={vdd:.6g} v(so)=0 v(err)=0")
    return "\n".join(lines)


# The estimate run carries a decoder on the side, raising the far row from the same clocks,
# so that the period and the nominal wordline delay include the decoder as the port has it.
SIDE_PROBES = {"side_rwl": f"v(side_rwl{SIDE_ROW})"}


def side_decoder():
    rows = " ".join(f"side_rwl{row}" for row in range(16))
    holds = " ".join(f"v(xside_dec.xrow{row}.hold)=0 v(xside_dec.xrow{row}.holdb)={{vdd}}" for row in range(16))
    return f"""* SIDE DECODER
Xside_dec clk clkb on on on on on {rows} vdd 0 decoder
Xbon on on_src vdd 0 sg13g2_buf_1
Xside_arr {" ".join(["wwl_off"] * len(ARRAY_ROWS))} wbl wblb {rows} side_rbl vdd 0 array
.ic {holds} v(side_rbl)={{vdd}}"""


def deck(period_ns, delay_ns, vdd, header, netlist, output, extra="", side=False, flat=True, far=0):
    stimulus, timing = sources(period_ns, delay_ns, vdd)
    saved = " ".join({**probes(flat), **(SIDE_PROBES if side else {})}.values())
    core = "" if flat else f".include {ROOT / 'spice/colcore.sp'}"
    wwl_far = " ".join(["wwl_off"] * len(ARRAY_ROWS))
    rwl_far = " ".join(["rwl_off"] * len(ARRAY_ROWS))
    return f"""* nowmask balance run, RWL0 delay {delay_ns:.5f} ns
.include {header}
.include {netlist}
{core}
.include {ROOT / 'spice/array.sp'}
{idle_far_cells(netlist)}
Vdd vdd 0 {vdd}
{stimulus}
Voff off_src 0 0
Von on_src 0 {vdd}

* DRIVERS AND LOADS
Xbclk clk_pin clk_src vdd 0 sg13g2_buf_4
Xclkbuf clk_pin clk clkb vdd 0 clkbuf
Xbrwl0 rwl0 rwl0_src vdd 0 sg13g2_buf_4
Xbrwl1 rwl1 rwl1_src vdd 0 sg13g2_buf_4
Xbrwl_off rwl_off off_src vdd 0 sg13g2_buf_1
Xbwwl wwl_off off_src vdd 0 sg13g2_buf_1
Xbwbl wbl on_src vdd 0 sg13g2_buf_1
Xbwblb wblb on_src vdd 0 sg13g2_buf_1
Xldout dout_load dout vdd 0 sg13g2_inv_1
Xlerr err_load err vdd 0 sg13g2_inv_1

* COLUMN CORE AND THE FAR CELLS ON RBL
Xdut rbl rwl0 rwl1 wwl_off wwl_off wbl wblb clk clkb so dout err vdd 0 colcore
Xarr {wwl_far} wbl wblb rwl0 rwl1 {rwl_far} rbl vdd 0 array_idle

{initial_conditions(vdd, flat, far)}
{side_decoder() if side else ""}
{extra}
{transient(timing.end_ns + EDGE_SEARCH_NS, "5p", "50p", saved, output, uic=False)}"""


# EDGES
def crossing(time, values, threshold, start, stop, rising=True):
    """First crossing of threshold in the given direction between start and stop, or None."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window] if rising else -values[window]
    threshold = threshold if rising else -threshold
    found = np.nonzero((v[1:] >= threshold) & (v[:-1] < threshold))[0]
    if len(found) == 0:
        return None
    k = found[0]
    return float(t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


@dataclass(frozen=True)
class Clock:
    rise: tuple
    fall: tuple


def clock_edges(waves, timing, vdd):
    """CLK at colcore's pin, VDD/2 crossings that follow each edge of the sources."""
    rise, fall = [], []
    for source, found, rising in ((timing.rise, rise, True), (timing.fall, fall, False)):
        for edge in source:
            at = crossing(waves.time, waves.signals["clk"], vdd / 2, edge, edge + EDGE_SEARCH_NS, rising)
            if at is None:
                raise RuntimeError(f"no CLK edge within {EDGE_SEARCH_NS} ns of {edge:.3f} ns")
            found.append(at)
    return Clock(tuple(rise), tuple(fall))


# JUDGING
@dataclass(frozen=True)
class Sample:
    """What the controller registers for one cycle at the falling edge after its window."""

    stored: int | None  # None for the idle cycle
    dout: float
    err: float


def _volts(value, what):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a voltage")
    return float(value)


def judge(samples, vdd):
    """Verdict on every read of a step: 'accepted', 'rejected' or 'unsafe'. The controller rejects read n when
    ERR of read n, n-1 or n-2 is above ERR_HIGH * VDD; an accepted read is unsafe unless DOUT is in its stored
    value's band."""
    vdd = _volts(vdd, "VDD")
    if not vdd > 0:
        raise ValueError(f"VDD {vdd} is not positive")
    if not samples:
        raise ValueError("no samples to judge")
    high = [_volts(s.err, f"ERR of cycle {index}") > ERR_HIGH * vdd for index, s in enumerate(samples)]
    verdicts = {}
    for index, s in enumerate(samples):
        dout = _volts(s.dout, f"DOUT of cycle {index}")
        if s.stored is None:
            continue
        if s.stored not in (0, 1):
            raise ValueError(f"cycle {index} stores {s.stored!r}")
        if any(high[max(0, index - 2):index + 1]):
            verdicts[index] = "rejected"
            continue
        right = dout < DOUT_LOW * vdd if s.stored == 0 else dout > DOUT_HIGH * vdd
        verdicts[index] = "accepted" if right else "unsafe"
    if not verdicts:
        raise ValueError("no read among the samples")
    return verdicts


def controller_samples(waves, clock):
    """DOUT and ERR of the idle cycle and both reads, each at the falling edge after its window."""
    stored = [None, STORED[CRITICAL_CELL], STORED[ONE_CELL]]
    return [Sample(bit, waves.at("dout", clock.fall[index + 1]), waves.at("err", clock.fall[index + 1]))
            for index, bit in enumerate(stored)]


# BISECTION
def side(value, what):
    if value is not True and value is not False:
        raise ValueError(f"{what}: side {value!r} is undecided")
    return value


def bisect(early_side, early_ns, late_ns, steps=STEPS):
    """Bisect between an end on the early side (early_side true) and one on the late side, in a fixed count of
    steps. The ends may come in either order on the time axis. Returns the midpoint and the final ends."""
    for value in (early_ns, late_ns):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"bracket end {value!r} is not a number")
    if early_ns == late_ns:
        raise ValueError(f"bracket ends are equal ({early_ns})")
    for _ in range(steps):
        middle = (early_ns + late_ns) / 2
        if side(early_side(middle), f"step at {middle:.5f} ns"):
            early_ns = middle
        else:
            late_ns = middle
    return (early_ns + late_ns) / 2, early_ns, late_ns


# STEPS
class BracketError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    name: str
    delay_ns: float
    md: float
    mn: float
    f: float
    f_clock_ns: float | None  # F's clock after the read's falling edge
    window_ns: float  # the read's low half, falling edge to the edge that closes the window
    samples: list
    verdicts: dict

    @property
    def m_early(self):
        if abs(self.md - self.mn) < 1e-6:
            return None  # rails tied, so the decision is undecided
        return self.md > self.mn

    def f_early(self, vdd):
        return self.f > vdd / 2

    @property
    def unsafe(self):
        return "unsafe" in self.verdicts.values()

    def line(self):
        reads = " ".join(f"read{index} dout {self.samples[index].dout:.4f} err {self.samples[index].err:.4f} {verdict}"
                         for index, verdict in self.verdicts.items())
        verdict = "UNSAFE" if self.unsafe else "safe"
        return (f"{self.name:<10} delay {self.delay_ns:+.5f} ns md {self.md:.4f} mn {self.mn:.4f} f {self.f:.4f} "
                f"idle err {self.samples[0].err:.4f} {reads} {verdict}")


def check_m(result, vdd, early):
    """The early end must fire M_D cleanly and the late end M_N."""
    firm, clean = FIRM * vdd, CLEAN * vdd
    fired = (result.md > firm and result.mn < clean) if early else (result.mn > firm and result.md < clean)
    if not fired:
        raise BracketError(f"bracket end {result.name} at {result.delay_ns:+.5f} ns: md {result.md:.3f} V, "
                           f"mn {result.mn:.3f} V, not M_{'D' if early else 'N'} fired cleanly")


def f_bracket(steps, vdd):
    """F's bracket from steps at one period: the latest delay with F set before the earliest with F low."""
    lows = [s.delay_ns for s in steps if not s.f_early(vdd)]
    if not lows:
        raise BracketError("F is set at every step, the late end included")
    late = min(lows)
    highs = [s.delay_ns for s in steps if s.f_early(vdd) and s.delay_ns < late]
    if not highs:
        first = min(steps, key=lambda s: s.delay_ns)
        clock = "none" if first.f_clock_ns is None else f"{first.f_clock_ns:.4f} ns"
        raise BracketError(f"F is low at every step, the early end included: F's clock at {clock} after the "
                           f"falling edge against a low half of {first.window_ns:.4f} ns")
    return max(highs), late


# FAULT-FREE PERIOD
def fault_free(slow_sets_f, sets_f, low_ns, high_ns, steps=FAULT_FREE_STEPS, step_ups=STEP_UPS):
    """Bisects the slow start's period from [low_ns, high_ns], then runs the detection program there and
    raises the period by the bisection's last step until that sets F too. Returns the period, the slow
    start's own and the step."""
    high_sets = side(slow_sets_f(high_ns), f"slow start at {high_ns:.4f} ns")
    if not high_sets or side(slow_sets_f(low_ns), f"slow start at {low_ns:.4f} ns"):
        raise BracketError(f"F of the slow start does not change between {low_ns:.4f} and {high_ns:.4f} ns")
    _, slow, failing = bisect(slow_sets_f, high_ns, low_ns, steps)
    last = slow - failing
    for count in range(step_ups + 1):
        period = slow + count * last
        if side(sets_f(period), f"detection program at {period:.4f} ns"):
            return period, slow, last
    raise BracketError(f"the detection program does not set F at {slow:.4f} ns or up to {step_ups} steps of "
                       f"{last:.4f} ns above it")


class Bench:
    def __init__(self, folder, vdd, log):
        self.run = Run(folder=Path(folder))
        self.vdd = vdd
        self.log = log
        self.steps = []
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")

    def simulate(self, period_ns, delay_ns, name, side=False, far=0):
        folder = self.run.folder
        folder.mkdir(parents=True, exist_ok=True)
        source, output, log = (folder / f"{name}{suffix}" for suffix in (".sp", ".txt", ".log"))
        output.unlink(missing_ok=True)
        flat = drawn_core(self.netlist)
        source.write_text(deck(period_ns, delay_ns, self.vdd, self.header, self.netlist, output.name, side=side,
                               flat=flat, far=far))
        problem = run_ngspice(folder, source, log, self.run)

        # one retry with tighter tolerances, as the detection runs do
        if problem and "timestep too small" in problem.lower():
            source.rename(folder / f"{name}.first.sp")
            log.rename(folder / f"{name}.first.log")
            source.write_text(deck(period_ns, delay_ns, self.vdd, self.header, self.netlist, output.name, RETRY_OPTIONS,
                                   side=side, flat=flat, far=far))
            problem = run_ngspice(folder, source, log, self.run)
        if problem:
            raise RuntimeError(f"ngspice failed in {source}: {problem}")

        waves = read_wrdata(output, {**probes(flat), **(SIDE_PROBES if side else {})})
        timing = edges(program(period_ns))
        if waves.time[-1] < timing.end_ns + EDGE_SEARCH_NS - 0.01:
            raise RuntimeError(f"{source} stopped at {waves.time[-1]:.3f} ns")
        output.unlink()
        return waves, clock_edges(waves, timing, self.vdd)

    def step(self, period_ns, delay_ns, name, side=False, far=0):
        waves, clock = self.simulate(period_ns, delay_ns, name, side, far)
        close = clock.rise[2] - DECISION_LEAD_NS
        f_clock = crossing(waves.time, waves.signals["fclk"], self.vdd / 2, clock.fall[1], clock.fall[2])
        samples = controller_samples(waves, clock)
        result = Step(name, delay_ns, waves.at("md", close), waves.at("mn", close), waves.at("f", close),
                      None if f_clock is None else f_clock - clock.fall[1], clock.rise[2] - clock.fall[1],
                      samples, judge(samples, self.vdd))
        self.steps.append(result)
        self.log.write(result.line() + "\n")
        self.log.flush()
        return result, waves, clock

    def estimate(self):
        """CLK to SO of the 0-read as the port has it (decoder included), and the RWL0 delay that puts the
        wordline a decoder delay after CLK at colcore, from one run at a long period."""
        _, waves, clock = self.step(LONG_PERIOD_NS, 0.0, "estimate", side=True)
        timing = edges(program(LONG_PERIOD_NS))
        sense = crossing(waves.time, waves.signals["so"], self.vdd / 2, clock.rise[1], clock.fall[1])
        wordline = crossing(waves.time, waves.signals["rwl0"], self.vdd / 2, timing.rise[1], clock.fall[1])
        if sense is None or wordline is None:
            raise RuntimeError("RWL0 and SO of the 0-read do not rise in its high half at the long period")
        side_row = crossing(waves.time, waves.signals["side_rwl"], self.vdd / 2, clock.rise[0], clock.fall[0])
        if side_row is None:
            raise RuntimeError("the side decoder raised no row in the first high half")
        t_decoder = side_row - clock.rise[0]
        t_read = sense - wordline + t_decoder
        nominal = t_decoder + (clock.rise[1] - timing.rise[1]) - (wordline - timing.rise[1])
        self.log.write(f"CLK to RWL {t_decoder:.4f} ns, CLK to SO {t_read:.4f} ns, nominal RWL0 delay {nominal:.4f} ns\n")
        return t_read, t_decoder, nominal

    def fault_free(self, t_read, nominal):
        """Shortest period at which the nominal 0-read sets F, both from the slow start and in the detection
        program."""
        def sets_f(far, label):
            def run(period):
                early = self.step(period, nominal, f"{label}_{len(self.steps):02d}", far=far)[0].f_early(self.vdd)
                self.log.write(f"{label} at {period:.4f} ns: F {'set' if early else 'low'}\n")
                return early
            return run

        low, high = FAULT_FREE_BRACKET[0] * t_read, FAULT_FREE_BRACKET[1] * t_read
        period, slow, last = fault_free(sets_f(1, "slow"), sets_f(0, "tff"), low, high)
        self.log.write(f"slow start {slow:.4f} ns, fault-free period {period:.4f} ns, last step {last:.4f} ns\n")
        return period, slow

    def balances(self):
        t_read, t_decoder, nominal = self.estimate()
        tff, slow = self.fault_free(t_read, nominal)
        period = PERIOD_SHARE * tff
        self.log.write(f"period {period:.4f} ns\n")

        # At 0.6 of the fault-free period the high half is shorter than the read, so a discharge that M sees
        # in time must start before the read's rising edge, inside the idle cycle. SO still rises after that
        # edge, so the idle cycle's own sample and window see no read. The late end is the nominal read.
        early_ns, late_ns = EARLY_SO_SHARE * period - t_read + nominal, nominal
        check_m(self.step(period, early_ns, "early_end")[0], self.vdd, early=True)
        check_m(self.step(period, late_ns, "late_end")[0], self.vdd, early=False)

        def m_side(delay):
            return self.step(period, delay, f"m_{len(self.steps):02d}")[0].m_early

        def f_side(delay):
            return self.step(period, delay, f"f_{len(self.steps):02d}")[0].f_early(self.vdd)

        m_balance, _, _ = bisect(m_side, early_ns, late_ns)
        self.log.write(f"M balance {m_balance:+.5f} ns\n")
        f_early, f_late = f_bracket([s for s in self.steps if s.name in ("early_end", "late_end") or s.name.startswith("m_")], self.vdd)
        self.log.write(f"F bracket {f_early:+.5f} to {f_late:+.5f} ns\n")
        f_balance, _, _ = bisect(f_side, f_early, f_late)
        self.log.write(f"F balance {f_balance:+.5f} ns\n")
        return {"tff_ns": tff, "slow_start_ns": slow, "clk_to_rwl_ns": t_decoder, "period_ns": period,
                "m_balance_ns": m_balance, "f_balance_ns": f_balance}


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench under signoff")
    with open(folder / "balance.log", "w") as log:
        log.write("RWL0 delay after its rising edge; md, mn and f just before the window closes; DOUT and ERR "
                  "of the idle cycle and both reads at the controller's edges\n")
        bench = Bench(folder, vdd, log)
        try:
            figures = bench.balances()
        finally:
            unsafe = [s for s in bench.steps if s.unsafe]
            log.write(f"{len(unsafe)} unsafe of {len(bench.steps)} steps, {bench.run.count} runs, "
                      f"{bench.run.cpu_s:.1f} s of CPU\n")
            for s in unsafe:
                print(f"unsafe: {s.line()}")
    print(f"unsafe_steps = {len(unsafe)}")
    print(f"steps = {len(bench.steps)}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    print(f"runs = {bench.run.count}")
    print(f"cpu_s = {bench.run.cpu_s:.1f}")


if __name__ == "__main__":
    bench_command(main)
