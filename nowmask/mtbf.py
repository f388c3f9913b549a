"""Metastability bench: τ and window of the error path's decisions, and the mean time between split decisions."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .balance import crossing
from .spice import ROOT, Run, bench_command, read_wrdata, run_ngspice

STORE = ROOT / "spice/store.sp"
RELTOL = ".option reltol=1e-6"
EDGE_NS = 0.05  # ideal sources, before the kit buffers
SECONDS_PER_YEAR = 365.25 * 24 * 3600
LIFE_YEARS = 15
MTBF_TARGET_YEARS = LIFE_YEARS * 1e6
JITTER_S = 1e-12  # cycle-to-cycle jitter of the read path, not measured

# STEP COUNTS
EDGE_STEPS = 19  # edge offset, to about 2 fs from a bracket of 1.2 ns
IMBALANCE_V = 1e-3
TAU_SPAN_V = (0.01, 0.1)
FLOOR_HALF_WIDTHS = 8  # offsets within this many final half-widths of the balance are not fitted
FILL_POINTS = 5
FILL_LIMIT_NS = 0.02
SADDLE_STEP_V = 2e-4
SADDLE_TOLERANCE_V = 2e-6
SADDLE_ITERATIONS = 6

SUPPLIES = ("vdd", "vss", "0")


# STORE SECTIONS
HEADING = re.compile(r"^\*\s*([A-Z][A-Z -]*[A-Z])\s*$")


def store_body(text):
    """Ports and the logical lines of the store's subcircuit, continuations joined."""
    lines, ports, inside = [], None, False
    for raw in text.split("\n"):
        line = raw.rstrip()
        if re.match(r"(?i)^\.subckt\s+store\b", line):
            ports, inside = line.split()[2:], True
            continue
        if inside and re.match(r"(?i)^\.ends\b", line):
            return ports, lines
        if not inside:
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before the first line of the store")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise ValueError("no complete .subckt store in the text")


def store_sections(text):
    """Device lines of the store under each heading in capitals (comments in capitals between them)."""
    ports, lines = store_body(text)
    sections, current = {}, None
    for line in lines:
        heading = HEADING.match(line)
        if heading:
            current = heading.group(1)
            sections.setdefault(current, [])
        elif line[:1].lower() == "x":
            if current is None:
                raise ValueError(f"store device before any heading: {line}")
            sections[current].append(line)
    if not sections:
        raise ValueError("the store has no sections")
    return ports, sections


def mos_nodes(line):
    fields = line.split(";")[0].split()
    if len(fields) < 6 or not fields[5].lower().startswith("sg13_"):
        raise ValueError(f"not a kit MOS line: {line}")
    return [node.lower() for node in fields[1:5]]


@dataclass(frozen=True)
class Cut:
    text: str
    ports: tuple


def store_cut(text, sections, drivers=(), driven=(), name="store_cut"):
    """The store's devices under the given headings, and those whose drain is one of drivers, as a subcircuit.
    Its ports are the store's ports that these devices use and the nodes in driven, which the bench drives.
    Every gate must still be driven by a device that is kept, a port or a supply."""
    ports, found = store_sections(text)
    missing = [section for section in sections if section not in found]
    if missing:
        raise ValueError(f"the store has no section {missing}")
    kept = [line for section in sections for line in found[section]]
    kept += [line for lines in found.values() for line in lines if mos_nodes(line)[0] in drivers and line not in kept]
    terminals, gates = set(), set()
    for line in kept:
        drain, gate, source, _ = mos_nodes(line)
        terminals |= {drain, source}
        gates.add(gate)
    undriven = [node for node in drivers if node not in terminals]
    if undriven:
        raise ValueError(f"no store device drives {undriven}")
    used = [port for port in ports if port.lower() in gates | terminals]
    known = terminals | {port.lower() for port in used} | set(driven) | set(SUPPLIES)
    floating = sorted(gates - known)
    if floating:
        raise ValueError(f"gates left floating by the cut: {floating}")
    unused = [node for node in driven if node not in gates | terminals]
    if unused:
        raise ValueError(f"the cut does not use {unused}")
    cut_ports = tuple(used) + tuple(driven)
    body = "\n".join(kept)
    return Cut(f".subckt {name} {' '.join(cut_ports)}\n{body}\n.ends {name}", cut_ports)


# SIMULATOR OUTPUT
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


def read_figures(text, names):
    """Values printed as "name = number" for every name; a missing, repeated or garbled one fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {missing}")
    values = {}
    for name, text_value in found.items():
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"{name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {text_value} is not finite")
        values[name] = value
    return values


# TIME CONSTANT
def regeneration_tau(time_s, difference_v, span=TAU_SPAN_V):
    """Slope of t against ln|d| where |d| first runs through the span, d being the pair's difference less its
    difference at the metastable point."""
    time_s, difference_v = np.asarray(time_s, float), np.asarray(difference_v, float)
    if time_s.shape != difference_v.shape or time_s.size < 3 or not np.isfinite(difference_v).all():
        raise ValueError("no usable waveform for the time constant")
    size = np.abs(difference_v)
    beyond = np.nonzero(size >= span[1])[0]
    if not beyond.size:
        raise ValueError(f"the pair parts by {size.max() * 1e3:.2f} mV at most, not {span[1] * 1e3:.0f} mV")
    stop = beyond[0]
    start = np.nonzero(size[:stop + 1] <= span[0])[0]
    if not start.size:
        raise ValueError(f"the pair starts {size[0] * 1e3:.2f} mV apart, above {span[0] * 1e3:.0f} mV")
    window = slice(start[-1], stop + 1)
    t, v = time_s[window], size[window]
    if t.size < 4:
        raise ValueError("too few time points on the exponential part")
    slope = np.polyfit(np.log(v), t, 1)[0]
    if not slope > 0:
        raise ValueError(f"the pair does not part exponentially (slope {slope:.3g} s)")
    return float(slope)


# RESOLUTION CURVE
@dataclass(frozen=True)
class Side:
    tau_s: float
    window_s: float  # T_W of the asymptote t_r = τ ln(T_W / |Δt|)
    clean_s: float  # t0
    knee_s: float  # W
    points: int


@dataclass(frozen=True)
class Curve:
    tau_s: float  # the larger of the metastable point's τ and the free fits'
    windows_s: dict  # by side, fitted again at tau_s
    sides: dict  # the free fits

    @property
    def window_s(self):
        return max(self.windows_s.values())

    @property
    def window_sum_s(self):
        """Both sides of the balance. A curve of one side counts it twice."""
        if len(self.windows_s) == 1:
            return 2 * self.window_s
        return sum(self.windows_s.values())


def resolution_time(offset_s, clean_s, tau_s, knee_s):
    """t_r = t0 + τ ln(1 + W / |Δt|): a clean delay far from the balance, and τ ln(T_W / |Δt|) with
    T_W = W e^(t0/τ) close to it."""
    return clean_s + tau_s * np.log1p(knee_s / np.abs(offset_s))


def fit_side(offsets_s, times_s, tau_s=None):
    """Least squares of resolution_time on one side's points, with τ free or held."""
    offsets_s, times_s = np.abs(np.asarray(offsets_s, float)), np.asarray(times_s, float)
    free = 3 if tau_s is None else 2
    if offsets_s.size < free + 1 or offsets_s.shape != times_s.shape:
        raise ValueError(f"{offsets_s.size} points, at least {free + 1} needed for a resolution fit")
    if not (np.isfinite(offsets_s).all() and np.isfinite(times_s).all()) or not (offsets_s > 0).all():
        raise ValueError("resolution points that are not finite, or an offset of zero")
    if tau_s is not None and not tau_s > 0:
        raise ValueError(f"τ {tau_s} is not positive")

    # ns and ps keep the fit's numbers near 1
    x, t = offsets_s * 1e12, times_s * 1e9
    order = np.argsort(x)
    slope = -np.polyfit(np.log(x[order][:3]), t[order][:3], 1)[0]
    guess_tau = tau_s * 1e9 if tau_s is not None else max(slope, 1e-3)
    guess = [t.min(), np.log(np.median(x))]

    def residuals(parameters):
        clean, log_knee = parameters[:2]
        tau = parameters[2] if tau_s is None else tau_s * 1e9
        return resolution_time(x, clean, tau, np.exp(log_knee)) - t

    start = guess + ([guess_tau] if tau_s is None else [])
    lower = [-np.inf, -np.inf] + ([1e-6] if tau_s is None else [])
    upper = [np.inf, np.inf] + ([np.inf] if tau_s is None else [])
    found = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise ValueError(f"resolution fit did not converge: {found.message}")
    clean, log_knee = found.x[:2]
    tau = found.x[2] if tau_s is None else tau_s * 1e9
    knee = math.exp(log_knee)
    return Side(tau_s=tau * 1e-9, window_s=knee * math.exp(clean / tau) * 1e-12, clean_s=clean * 1e-9,
                knee_s=knee * 1e-12, points=int(x.size))


def resolution_curve(points, floor_s, tau_s, sides=("early", "late")):
    """points: (offset, t_r) in seconds, negative offsets on the early side. Offsets within floor_s of the
    balance are left out. Each side is fitted with τ free, then again at the larger of τ_s and the free τ."""
    fitted, kept = {}, {}
    for name in sides:
        chosen = [(offset, time) for offset, time in points
                  if (offset < 0) == (name == "early") and abs(offset) >= floor_s]
        if not chosen:
            raise ValueError(f"no resolution points on the {name} side")
        kept[name] = tuple(zip(*chosen))
        fitted[name] = fit_side(*kept[name])
    tau = max([tau_s] + [side.tau_s for side in fitted.values()])
    windows = {name: fit_side(*kept[name], tau_s=tau).window_s for name in sides}
    return Curve(tau_s=tau, windows_s=windows, sides=fitted)


# MEAN TIME BETWEEN SPLIT DECISIONS
@dataclass(frozen=True)
class Stage:
    tau_s: float
    window_s: float  # both sides of the balance
    resolve_s: float


def split_probability(jitter_s, record, capture, register):
    """Probability in one cycle that the controller's register is still between the rails when the logic
    behind it is clocked, for a read parked on F's balance.

    Assumptions:
    - The read's arrival at F's balance is Gaussian with the read path's cycle-to-cycle jitter, centred on the
      balance, which is the worst place to park it. Its density there is p0 = 1 / (σ √(2π)).
    - Each stage leaves its output unresolved after t when its input lies within W e^(-t/τ) of its balance,
      with W the sum of both sides' windows. The exponential law is extrapolated past the measured points at
      the larger of the measured τ.
    - A stage that resolves late moves the next stage's input edge by the same time. The density of the
      next stage's input offset is therefore the previous density times dΔt/dt_r = W e^(-t/τ) / τ, summed
      over both sides. Each next stage is judged with its own measured edge, whatever drives it.
    - Stages are independent of supply noise and of one another's kickback.

    With t_F, t_E and t_R the resolution times of F's latch, the ERR capture and the register:

        P = p0 · (W_F/τ_F) e^(-t_F/τ_F) · (W_E/τ_E) e^(-t_E/τ_E) · W_R e^(-t_R/τ_R)
    """
    return math.exp(log_split_probability(jitter_s, record, capture, register))


def log_split_probability(jitter_s, record, capture, register):
    """ln P of split_probability, which stays finite where P itself would underflow."""
    if not jitter_s > 0:
        raise ValueError(f"jitter {jitter_s} s is not positive")
    for name, stage in (("F", record), ("ERR", capture), ("register", register)):
        if not (stage.tau_s > 0 and stage.window_s > 0 and math.isfinite(stage.resolve_s)):
            raise ValueError(f"{name}: τ {stage.tau_s}, window {stage.window_s}, resolution time {stage.resolve_s}")
        if stage.resolve_s <= 0:
            raise ValueError(f"{name} has no time to resolve ({stage.resolve_s * 1e9:.3f} ns)")
    density = -math.log(jitter_s * math.sqrt(2 * math.pi))
    record_share = math.log(record.window_s / record.tau_s) - record.resolve_s / record.tau_s
    capture_share = math.log(capture.window_s / capture.tau_s) - capture.resolve_s / capture.tau_s
    register_window = math.log(register.window_s) - register.resolve_s / register.tau_s
    return density + record_share + capture_share + register_window


@dataclass(frozen=True)
class Chain:
    record: Curve
    capture: Curve
    register: Curve
    delta_s: float  # CLK's fall to fclk's rise
    capture_setup_s: float  # SO at half supply before CLK at the ERR capture's balance
    capture_output_s: float  # ERR capture's set output to ERR, both at half supply
    register_setup_s: float  # D before CLK at the register's balance

    def stages(self, period_s):
        """F resolves from fclk until the ERR capture's setup before the rising edge, the capture until the
        register's setup before the next falling edge less the ERR latch's own delay, and the register for a
        period. Setups count only where they take time away."""
        half = period_s / 2
        return (Stage(self.record.tau_s, self.record.window_sum_s, half - self.delta_s - max(self.capture_setup_s, 0)),
                Stage(self.capture.tau_s, self.capture.window_sum_s,
                      half - max(self.capture_output_s, 0) - max(self.register_setup_s, 0)),
                Stage(self.register.tau_s, self.register.window_sum_s, period_s))

    def log_mtbf(self, period_s, jitter_s=JITTER_S):
        """ln of the MTBF in seconds for one read a cycle, every one parked on F's balance."""
        return math.log(period_s) - log_split_probability(jitter_s, *self.stages(period_s))

    def mtbf_s(self, period_s, jitter_s=JITTER_S):
        return math.exp(self.log_mtbf(period_s, jitter_s))

    def shortest_period_s(self, target_s, jitter_s=JITTER_S, longest_s=1e-6):
        """Shortest period whose MTBF reaches target_s, by bisection on ln MTBF."""
        def margin(period):
            try:
                return self.log_mtbf(period, jitter_s) - math.log(target_s)
            except ValueError:
                return -math.inf
        if margin(longest_s) < 0:
            raise ValueError(f"the target is not met at {longest_s * 1e9:.0f} ns")
        low, high = 0.0, longest_s
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (low, middle) if margin(middle) >= 0 else (middle, high)
        return high


def worst(first, second):
    """The larger of two measurements of one quantity, in either order."""
    for value in (first, second):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a measurement")
    return max(first, second)


# ELEMENTS
@dataclass(frozen=True)
class Element:
    name: str
    pair: tuple  # regenerating nodes
    nodes: tuple  # the latch's nodes, the start of the operating point
    early: str  # output that rises when the input wins (early edge)
    late: str | None  # output that rises when it loses
    instance: str = "xcut"
    sections: tuple = ()
    drivers: tuple = ()
    driven: tuple = ()
    top: tuple = ()  # nets of the bench, not of the instance

    def node(self, net):
        return net if net in self.top else f"{self.instance}.{net}"

    @property
    def outputs(self):
        return tuple(net for net in (self.early, self.late) if net)


# F's deck keeps md's loads (precharge gate) and f's (the ERR capture), and its own clock chain. M's latch is
# replaced by sources on sd and sn, and the captures' F by a source on f.
RECORD = Element("f", ("fa", "fb"), ("fa", "fb", "fxa", "fxb", "ft"), "f", "fbn",
                 sections=("RAILS", "PRECHARGE GATE", "RECORD DELAY", "TIMING RECORD", "CAPTURE INPUT",
                           "CAPTURE KEEP CLOCK", "ERR CAPTURE"),
                 drivers=("fclk",), driven=("sd", "sn"))
ERR_CAPTURE = Element("err", ("ea", "eb"), ("ea", "eb", "exa", "exb", "et"), "es", "er",
                      sections=("CAPTURE INPUT", "CAPTURE KEEP CLOCK", "ERR CAPTURE", "ERR HOLD"), driven=("f",))
DOUT_CAPTURE = Element("dout", ("db", "da"), ("da", "db", "dxa", "dxb", "dt"), "dr", "ds",
                       sections=("CAPTURE INPUT", "CAPTURE KEEP CLOCK", "DOUT CAPTURE", "DOUT HOLD"))
REGISTER = Element("register", ("net4", "net6"), ("net4", "net6"), "q", None, instance="xff", top=("q",))


# DECKS
BENCH_NODES = {"vss": "0"}
LOADS = {
    "pcb": "xpre pcbload pcb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; the precharge device",
    "hold": "xhold holdload hold 0 0 sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; the sense hold device",
    "dout": "xldout doutl dout vdd 0 sg13g2_inv_1",
    "err": "xlerr errl err vdd 0 sg13g2_inv_1",
}


def pwl(points, vdd):
    return " ".join(f"{time:.9f}n {level * vdd:.6g}" for time, level in points)


def step_up(at_ns):
    return [(0, 0), (at_ns, 0), (at_ns + EDGE_NS, 1)]


def step_down(at_ns, ramp_ns=EDGE_NS):
    return [(0, 1), (at_ns, 1), (at_ns + ramp_ns, 0)]


def clock_pulse(first_ns, second_ns, high_first):
    level = 1 if high_first else 0
    return [(0, level), (first_ns, level), (first_ns + EDGE_NS, 1 - level), (second_ns, 1 - level),
            (second_ns + EDGE_NS, level)]


def source(name, node, value, vdd):
    """A level or PWL points, in shares of VDD."""
    if isinstance(value, (int, float)):
        return f"V{name} {node} 0 {value * vdd:.9g}"
    return f"V{name} {node} 0 PWL({pwl(value, vdd)})"


@dataclass(frozen=True)
class Paths:
    header: str
    netlist: str


def deck(paths, title, body, analysis, control):
    return f"""* nowmask mtbf: {title}
.include {paths.header}
.include {paths.netlist}
{RELTOL}
{body}
{analysis}
.control
{control}
.endc
.end
"""


def store_bench(cut, vdd, clock, inputs, initial=""):
    """The cut store with CLK and CLKB from the port's clock buffer after a kit buffer. An SO edge comes
    through a kit buffer; static inputs and M's outputs sd and sn come from sources."""
    lines = [cut.text, f"Vdd vdd 0 {vdd}", "", "* CLOCK AND INPUTS", source("clk", "clk_src", clock, vdd),
             "xbclk clk_pin clk_src vdd 0 sg13g2_buf_4", "xclk clk_pin clk clkb vdd 0 clkbuf"]
    for node, value in inputs.items():
        if node == "so" and not isinstance(value, (int, float)):
            lines += [source("so", "so_src", value, vdd), "xbso so so_src vdd 0 sg13g2_buf_1"]
        else:
            lines.append(source(node, node, value, vdd))
    nodes = [BENCH_NODES.get(port.lower(), port.lower()) for port in cut.ports]
    lines += ["", f"xcut {' '.join(nodes)} store_cut", "", "* LOADS"]
    lines += [line for node, line in LOADS.items() if node in nodes]
    return "\n".join(lines + [initial])


def register_bench(vdd, clock, data, initial=""):
    return "\n".join([
        f"Vdd vdd 0 {vdd}", f"Vreset reset_b 0 {vdd}",
        source("clk", "clk_src", clock, vdd), "xbclk clk clk_src vdd 0 sg13g2_buf_4",
        source("d", "d_src", data, vdd), "xbd d d_src vdd 0 sg13g2_buf_1",
        "xff q clk d reset_b vdd 0 sg13g2_dfrbpq_1",
        "cq q 0 2f ; the controller's ERR register drives one gate and its wire",
        initial])


def probe(node):
    return f"v({node})"


def stops(conditions):
    """ngspice breakpoints, each ending the run once all of its conditions hold."""
    return "\n".join("stop " + " ".join(f"when {condition}" for condition in group) for group in conditions)


# BENCH
@dataclass
class Resolution:
    offset_ns: float
    early: bool | None
    time_ns: float | None  # clock to output at half supply
    edge_ns: float
    waves: object


class Bench:
    F_CLOCK_NS = 0.3  # CLK falls, F decides at fclk
    CAPTURE_CLOCK_NS = 0.8  # CLK rises, the captures decide
    REGISTER_CLOCK_NS = 0.8
    REGISTER_SETTLE_NS = 1.0  # after the clock's source, a D edge has reached the register's master latch
    STORE_STOP_NS = 8.0
    REGISTER_STOP_NS = 80.0

    def __init__(self, folder, vdd, paths, log, store_text):
        self.run = Run(folder=Path(folder))
        self.vdd = vdd
        self.paths = paths
        self.log = log
        self.store_text = store_text
        self.cuts = {}
        self.count = 0
        self.delta_ns = None

    def write(self, line):
        self.log.write(line + "\n")
        self.log.flush()

    def cut(self, element):
        if element.name not in self.cuts:
            self.cuts[element.name] = store_cut(self.store_text, element.sections, element.drivers, element.driven)
        return self.cuts[element.name]

    def simulate(self, name, title, body, analysis, control="", saved=None, breakpoints=()):
        """One ngspice run; returns its waves (when saved lists probes) and its log. Any error fails, and so
        does an operating point that only the transient fallback found, which leaves latches wherever it
        settles."""
        self.count += 1
        stem = f"mtbf_{self.count:03d}_{name}"
        folder = self.run.folder
        source_file, output, log = (folder / f"{stem}{suffix}" for suffix in (".sp", ".txt", ".log"))
        output.unlink(missing_ok=True)
        lines = [stops(breakpoints)] if breakpoints else []
        if saved:
            vectors = " ".join(saved.values())
            lines += [f"save {vectors}", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {output.name} {vectors}"]
        source_file.write_text(deck(self.paths, title, body, analysis, "\n".join(lines + [control])))
        problem = run_ngspice(folder, source_file, log, self.run)
        text = log.read_text(errors="replace")
        if not problem and re.search(r"stepping failed|Transient op started", text):
            problem = "no operating point by Newton's method alone"
        if problem:
            raise RuntimeError(f"ngspice failed in {source_file}: {problem}")
        waves = None
        if saved:
            waves = read_wrdata(output, saved)
            output.unlink()
        return waves, text

    # STORE ALONE
    def store_timing(self):
        """Δ as the store bench measures it (fclk's rise after CLK's fall at the store), and the fall time of
        sd that M gives on a clean 0-read, from the whole store."""
        rise, so_at, fall = 0.5, 1.0, 3.0
        saved = {name: probe(node) for name, node in
                 (("clk", "clk"), ("fclk", "xs.fclk"), ("sd", "xs.sd"), ("md", "xs.md"))}
        body = "\n".join([
            f"Vdd vdd 0 {self.vdd}", source("clk", "clk_src", clock_pulse(rise, fall, False), self.vdd),
            "xbclk clk_pin clk_src vdd 0 sg13g2_buf_4", "xclk clk_pin clk clkb vdd 0 clkbuf",
            source("so", "so_src", step_up(so_at), self.vdd), "xbso so so_src vdd 0 sg13g2_buf_1",
            "xs clk clkb so pcb hold dout err vdd 0 store", *LOADS.values(),
            f".ic v(xs.sd)={self.vdd} v(xs.sn)=0 v(xs.md)=0 v(xs.mn)={self.vdd} v(pcb)={self.vdd} v(xs.f)=0 v(err)=0"])
        waves, _ = self.simulate("store", "the store alone, one 0-read", body, f".tran 2p {fall + 2.5}n 0 10p",
                                 saved=saved)
        half, vdd, end = self.vdd / 2, self.vdd, fall + 2.5
        clock = crossing(waves.time, waves.signals["clk"], half, fall, end, rising=False)
        fclk = crossing(waves.time, waves.signals["fclk"], half, fall, end)
        sd90 = crossing(waves.time, waves.signals["sd"], 0.9 * vdd, fall, end, rising=False)
        sd10 = crossing(waves.time, waves.signals["sd"], 0.1 * vdd, fall, end, rising=False)
        md20 = crossing(waves.time, waves.signals["md"], 0.2 * vdd, fall, end)
        md80 = crossing(waves.time, waves.signals["md"], 0.8 * vdd, fall, end)
        if None in (clock, fclk, sd90, sd10, md20, md80):
            raise RuntimeError("the store's 0-read does not fire M_D and raise fclk after the falling edge")
        self.delta_ns = fclk - clock
        sd_fall, md_rise = sd10 - sd90, md80 - md20
        self.write(f"store alone: delta {self.delta_ns:.4f} ns, sd 90-10% {sd_fall * 1e3:.1f} ps, md 20-80% "
                   f"{md_rise * 1e3:.1f} ps")
        return self.delta_ns, sd_fall, md_rise

    # SENSE LATCH RUNS
    def clock_ns(self, element):
        return self.F_CLOCK_NS if element is RECORD else self.CAPTURE_CLOCK_NS

    def store_run(self, element, inputs, clock, stop_ns, name, title):
        """A transient of the element's cut, which ends when one of its outputs passes half the supply."""
        saved = {net: probe(element.node(net)) for net in element.nodes + element.outputs}
        saved.update(clk=probe("clk"), so=probe("so"))
        if element is RECORD:
            saved["fclk"] = probe("xcut.fclk")
        if element is ERR_CAPTURE:
            saved["err"] = probe("err")
        body = store_bench(self.cut(element), self.vdd, clock, inputs, ".ic v(err)=0" if "err" in saved else "")
        after = self.clock_ns(element)
        # The ERR capture's runs go on until ERR itself is set, for the delay of the ERR latch.
        ends = [probe(element.node(net)) for net in element.outputs]
        if element is ERR_CAPTURE:
            ends[0] = probe("err")
        breakpoints = [(f"{end} > {self.vdd / 2:.6g}", f"time > {after}n") for end in ends]
        waves, _ = self.simulate(f"{element.name}_{name}", title, body, f".tran 1p {stop_ns:.4f}n 0 20p",
                                 saved=saved, breakpoints=breakpoints)
        reference = "fclk" if element is RECORD else "clk"
        edge = crossing(waves.time, waves.signals[reference], self.vdd / 2, after, waves.time[-1])
        if edge is None:
            raise RuntimeError(f"{element.name}: no rising {reference} after {after} ns")
        return waves, edge

    def judge(self, element, waves, edge, value):
        half = self.vdd / 2
        found = {net: crossing(waves.time, waves.signals[net], half, edge, waves.time[-1]) for net in element.outputs}
        crossed = {net: at for net, at in found.items() if at is not None}
        if crossed:
            first = min(crossed, key=crossed.get)
            side, time = first == element.early, crossed[first] - edge
        else:
            side, time = None, None
        verdict = {True: "early", False: "late", None: "undecided"}[side]
        self.write(f"{element.name} at {value:.9f}: {verdict}" + ("" if time is None else f", resolves {time:.5f} ns"))
        return Resolution(value, side, time, edge, waves)

    def edge_step(self, element, at_ns, sd_fall_ns):
        """Input edge starting at at_ns: M's md through sd for F, SO for the captures."""
        if element is RECORD:
            inputs = {"sd": step_down(at_ns, sd_fall_ns / 0.8), "sn": 1, "so": 0}
            clock = clock_pulse(self.F_CLOCK_NS, 50, True)
        else:
            inputs = {"so": step_up(at_ns), "f": 0} if element is ERR_CAPTURE else {"so": step_up(at_ns)}
            clock = clock_pulse(self.CAPTURE_CLOCK_NS, 50, False)
        waves, edge = self.store_run(element, inputs, clock, self.STORE_STOP_NS, "edge",
                                     f"{element.name}, input edge at {at_ns:.9f} ns")
        return self.judge(element, waves, edge, at_ns)

    # METASTABLE POINT
    def hover(self, element, result):
        """The nodes of the latch and its outputs where the pair moves slowest in a run that resolved late, after
        its common mode has left the level at the clock edge and before the decision."""
        waves, edge = result.waves, result.edge_ns
        a, b = (waves.signals[net] for net in element.pair)
        common = (a + b) / 2
        at_edge = (waves.at(element.pair[0], edge) + waves.at(element.pair[1], edge)) / 2
        left = np.abs(common - at_edge) > 0.05 * self.vdd if element.instance == "xcut" else True
        window = (waves.time > edge + 0.3 * result.time_ns) & (waves.time < edge + 0.9 * result.time_ns) & left
        time = waves.time[window]
        if time.size < 5:
            raise RuntimeError(f"{element.name}: too few points between the clock edge and the decision")
        speed = np.abs(np.gradient(a[window], time)) + np.abs(np.gradient(b[window], time))
        at = time[int(np.argmin(speed))]
        self.write(f"{element.name} hovers at {at - edge:.4f} ns after its clock in the run at {result.offset_ns:.9f}")
        return {net: waves.at(net, at) for net in element.nodes + element.outputs}

    # τ AT THE METASTABLE POINT
    def dc_body(self, element):
        """Every source at DC as a parked read leaves it while the latch hovers: the clock on and the input
        arrived (md high for F, SO high for the captures)."""
        if element is RECORD:
            return store_bench(self.cut(element), self.vdd, 0, {"sd": 0, "sn": 1, "so": 0})
        inputs = {"so": 1, "f": 0} if element is ERR_CAPTURE else {"so": 1}
        return store_bench(self.cut(element), self.vdd, 1, inputs)

    def pinned(self, element, body, pins):
        """Operating points with the pair held by sources at each (a, b) of pins, in one run: the sources'
        currents and the latch's nodes at each."""
        a, b = element.pair
        names = element.nodes + element.outputs
        lines = []
        for index, (first, second) in enumerate(pins):
            if index:
                lines += [f"alter vpin_a dc = {first:.9f}", f"alter vpin_b dc = {second:.9f}"]
            lines.append("op")
            for label, vector in [("ia", "i(vpin_a)"), ("ib", "i(vpin_b)")] + [(net, f"v({element.node(net)})") for net in names]:
                lines += [f"let {label}_{index} = {vector}", f'echo "{label}_{index} = ${"&"}{label}_{index}"']
        first, second = pins[0]
        held = f"{body}\nvpin_a {element.node(a)} 0 {first:.9f}\nvpin_b {element.node(b)} 0 {second:.9f}"
        _, text = self.simulate(f"{element.name}_op", f"{element.name} with its pair held", held, "", "\n".join(lines))
        labels = ["ia", "ib"] + list(names)
        values = read_figures(text, [f"{label}_{index}" for index in range(len(pins)) for label in labels])
        return [{label: values[f"{label}_{index}"] for label in labels} for index in range(len(pins))]

    def metastable_point(self, element, body, start):
        """The operating point where neither source holding the pair carries current, by Newton's method on
        the two currents from where the transient hovered. Its outputs must be low and its common mode near
        the start: the sense latches have a second equilibrium at mid-rail with their loads half off, which a
        decision from reset never reaches."""
        a, b = element.pair
        first, second = start[a], start[b]
        for _ in range(SADDLE_ITERATIONS):
            base, moved_a, moved_b = self.pinned(element, body, [(first, second), (first + SADDLE_STEP_V, second),
                                                                 (first, second + SADDLE_STEP_V)])
            jacobian = np.array([[moved_a["ia"] - base["ia"], moved_b["ia"] - base["ia"]],
                                 [moved_a["ib"] - base["ib"], moved_b["ib"] - base["ib"]]]) / SADDLE_STEP_V
            step = -np.linalg.solve(jacobian, [base["ia"], base["ib"]])
            first, second = first + step[0], second + step[1]
            if np.max(np.abs(step)) < SADDLE_TOLERANCE_V:
                break
        else:
            raise RuntimeError(f"{element.name}: no metastable point within {SADDLE_ITERATIONS} Newton steps")
        point = self.pinned(element, body, [(first, second)])[0]
        point.update({a: first, b: second})  # as held, beyond the digits that echo prints
        decided = [net for net in element.outputs if point[net] > self.vdd / 2] if element.instance == "xcut" else []
        moved = abs(point[a] + point[b] - start[a] - start[b]) / 2 > 0.05 * self.vdd
        if decided or moved or abs(point[a] - point[b]) > 0.25 * self.vdd:
            raise RuntimeError(f"{element.name}: the operating point is not the one it hovered at: "
                               + ", ".join(f"{net} {volts:.4g}" for net, volts in point.items()))
        self.write(f"{element.name} metastable point: " + ", ".join(f"{net} {volts:.6g}" for net, volts in point.items()))
        return point

    def tau(self, element, body, point, stop_ns, max_step_ns):
        """τ from both signs of the imbalance; the larger counts."""
        a, b = element.pair
        found = []
        for sign in (1, -1):
            initial = (f".ic v({element.node(a)})={point[a] + sign * IMBALANCE_V / 2:.9f} "
                       f"v({element.node(b)})={point[b] - sign * IMBALANCE_V / 2:.9f}")
            saved = {a: probe(element.node(a)), b: probe(element.node(b))}
            breakpoints = [(f"v({element.node(net)}) < {0.1 * self.vdd:.6g}",) for net in element.pair]
            waves, _ = self.simulate(f"{element.name}_tau", f"{element.name} regeneration, imbalance {sign:+d} mV",
                                     body + "\n" + initial, f".tran {max_step_ns / 10:.6f}n {stop_ns:.4f}n 0 {max_step_ns:.6f}n",
                                     saved=saved, breakpoints=breakpoints)
            difference = waves.signals[a] - waves.signals[b] - (point[a] - point[b])
            found.append(regeneration_tau(waves.time * 1e-9, difference))
            self.write(f"{element.name} τ with {sign:+d} mV: {found[-1] * 1e12:.2f} ps")
        return worst(*found)

    # RESOLUTION AGAINST THE EDGE OFFSET
    def bisect_edge(self, element, step, early_ns, late_ns):
        """Bisects the input edge between a winning and a losing end; every step is a point of the resolution
        curve. Returns the balance and the runs that decided."""
        early, late, runs = early_ns, late_ns, []
        for _ in range(EDGE_STEPS):
            middle = (early + late) / 2
            result = step(middle)
            if result.early is None:
                self.write(f"{element.name}: undecided within the run, the bisection ends at a half-width of "
                           f"{abs(late - early) * 5e5:.3f} fs")
                break
            runs.append(result)
            early, late = (middle, late) if result.early else (early, middle)
        if all(r.early for r in runs) or not any(r.early for r in runs):
            raise RuntimeError(f"{element.name}: every step fell on one side, so the bracket holds no balance")
        self.half_width_ns = abs(late - early) / 2
        return (early + late) / 2, runs

    def fill(self, element, step, runs, balance, early_ns, late_ns, sides):
        """Adds runs on a side that the bisection left with fewer than FILL_POINTS fitted points, at offsets
        from twice the fitting floor up, four times apart, skipping those within a factor of 2 of a point."""
        direction = 1 if early_ns < late_ns else -1
        floor = FLOOR_HALF_WIDTHS * self.half_width_ns
        for side in sides:
            sign = -1 if side == "early" else 1
            have = [abs(r.offset_ns - balance) for r in runs if r.time_ns is not None and r.early == (side == "early")
                    and abs(r.offset_ns - balance) >= floor]
            offset = 2 * floor
            while len(have) < FILL_POINTS and offset < FILL_LIMIT_NS:
                if all(abs(math.log(offset / other)) > math.log(2) for other in have):
                    result = step(balance + sign * direction * offset)
                    if result.early != (side == "early") or result.time_ns is None:
                        raise RuntimeError(f"{element.name}: a run {offset * 1e6:.1f} fs on the {side} side of the "
                                           "balance did not resolve to that side")
                    runs.append(result)
                    have.append(offset)
                offset *= 4
        return runs

    def curve(self, element, runs, balance, early_ns, late_ns, tau_s, sides):
        """Offsets from the balance, negative on the early side, against the resolution times, fitted."""
        direction = 1 if early_ns < late_ns else -1
        points = [((r.offset_ns - balance) * direction * 1e-9, r.time_ns * 1e-9) for r in runs if r.time_ns is not None]
        curve = resolution_curve(points, FLOOR_HALF_WIDTHS * self.half_width_ns * 1e-9, tau_s, sides)
        for side, fit in curve.sides.items():
            self.write(f"{element.name} {side}: free fit on {fit.points} points τ {fit.tau_s * 1e12:.2f} ps, t0 "
                       f"{fit.clean_s * 1e9:.4f} ns, W {fit.knee_s * 1e12:.4g} ps, T_W {fit.window_s * 1e12:.4g} ps; "
                       f"at τ {curve.tau_s * 1e12:.2f} ps T_W {curve.windows_s[side] * 1e12:.4g} ps")
        return curve

    def store_element(self, element, sd_fall_ns):
        if element is RECORD:
            clock = self.F_CLOCK_NS + self.delta_ns
            early, late = clock - sd_fall_ns / 0.8 - 0.3, clock + 0.3
        else:
            clock = self.CAPTURE_CLOCK_NS
            early, late = clock - 0.6, clock + 0.6
        step = partial(self.edge_step, element, sd_fall_ns=sd_fall_ns)
        balance, runs = self.bisect_edge(element, step, early, late)
        runs = self.fill(element, step, runs, balance, early, late, ("early", "late"))
        body = self.dc_body(element)
        point = self.metastable_point(element, body, self.hover(element, max(runs, key=lambda r: r.time_ns)))
        tau_op = self.tau(element, body, point, self.STORE_STOP_NS, 0.002)
        return tau_op, self.curve(element, runs, balance, early, late, tau_op, ("early", "late")), balance, runs

    # CONTROLLER'S REGISTER
    def register_step(self, at_ns):
        half, clock = self.vdd / 2, self.REGISTER_CLOCK_NS
        saved = {"clk": "v(clk)", "d": "v(d)", "q": "v(q)", "net4": "v(xff.net4)", "net6": "v(xff.net6)"}
        # The slave latch itself is held low for the operating point, because Q alone left it free to start
        # high at sf.
        body = register_bench(self.vdd, clock_pulse(clock, 500, False), step_up(at_ns),
                              ".ic v(xff.net5)=0 v(q)=0")
        breakpoints = [(f"v(q) > {half:.6g}", f"time > {clock}n"),
                       (f"v(xff.net4) < {0.1 * self.vdd:.6g}", f"time > {clock + self.REGISTER_SETTLE_NS}n")]
        waves, _ = self.simulate("register_edge", f"register, D edge at {at_ns:.9f} ns", body,
                                 f".tran 2p {self.REGISTER_STOP_NS}n 0 50p", saved=saved, breakpoints=breakpoints)
        edge = crossing(waves.time, waves.signals["clk"], half, clock, waves.time[-1])
        if edge is None:
            raise RuntimeError("no clock edge at the register")
        rise = crossing(waves.time, waves.signals["q"], half, edge, waves.time[-1])
        if rise is not None:
            side, time = True, rise - edge
        elif waves.signals["net4"][-1] < 0.1 * self.vdd and waves.time[-1] >= clock + self.REGISTER_SETTLE_NS:
            side, time = False, None
        else:
            side, time = None, None
        self.write(f"register at {at_ns:.9f}: {({True: 'early', False: 'late', None: 'undecided'})[side]}"
                   + ("" if time is None else f", resolves {time:.5f} ns"))
        return Resolution(at_ns, side, time, edge, waves)

    def register(self):
        """The curve of Q against D's edge, then τ at the master latch's metastable point (CLK and D high). Q
        rises only when D wins, so the curve has that side alone."""
        clock = self.REGISTER_CLOCK_NS
        early, late = clock - 0.6, clock + 0.6
        balance, runs = self.bisect_edge(REGISTER, self.register_step, early, late)
        runs = self.fill(REGISTER, self.register_step, runs, balance, early, late, ("early",))
        body = register_bench(self.vdd, 1, 1)
        deepest = max((r for r in runs if r.time_ns is not None), key=lambda r: r.time_ns)
        point = self.metastable_point(REGISTER, body, self.hover(REGISTER, deepest))
        tau_op = self.tau(REGISTER, body, point, self.REGISTER_STOP_NS, 0.02)
        curve = self.curve(REGISTER, runs, balance, early, late, tau_op, ("early",))
        return tau_op, curve, self.setup(runs, balance, "d")

    def setup(self, runs, balance, net):
        """Clock less the input's half-supply crossing at the balance, from the run nearest to it."""
        nearest = min(runs, key=lambda r: abs(r.offset_ns - balance))
        waves = nearest.waves
        crossed = crossing(waves.time, waves.signals[net], self.vdd / 2, 0.0, waves.time[-1])
        if crossed is None:
            raise RuntimeError(f"{net} does not cross half the supply near the balance")
        return nearest.edge_ns - crossed + (nearest.offset_ns - balance)

    def capture_output_delay(self, runs):
        """ERR capture's set output to ERR, both at half supply, the longest over the runs that set ERR."""
        delays = []
        for r in runs:
            if r.early:
                err = crossing(r.waves.time, r.waves.signals["err"], self.vdd / 2, r.edge_ns, r.waves.time[-1])
                if err is not None:
                    delays.append(err - (r.edge_ns + r.time_ns))
        if not delays:
            raise RuntimeError("no run of the ERR capture raised ERR")
        return max(delays)


def periods(arguments):
    found = {}
    for item in arguments:
        corner, _, value = item.partition("=")
        try:
            period = float(value)
        except ValueError:
            period = math.nan
        if not corner or not period > 0:
            raise SystemExit(f"--period {item!r}: give CORNER=NANOSECONDS")
        found[corner] = period
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", action="append", default=[], metavar="CORNER=NS",
                        help="clock period at which the chain is judged, for each corner")
    args = parser.parse_args(argv)
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        paths = Paths(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench under signoff")
    period_ns = periods(args.period).get(corner)
    if period_ns is None:
        raise SystemExit(f"no period given for corner {corner}")

    curves, figures = {}, {}
    with open(folder / "mtbf.log", "w") as log:
        bench = Bench(folder, vdd, paths, log, STORE.read_text())
        try:
            delta, sd_fall, _ = bench.store_timing()
            for element in (RECORD, ERR_CAPTURE, DOUT_CAPTURE):
                tau_op, curves[element.name], balance, runs = bench.store_element(element, sd_fall)
                figures[f"tau_{element.name}_op_ns"] = tau_op * 1e9
                if element is ERR_CAPTURE:
                    capture_setup = bench.setup(runs, balance, "so")
                    capture_output = bench.capture_output_delay(runs)
                    bench.write(f"ERR capture: setup {capture_setup * 1e3:.1f} ps, set output to ERR "
                                f"{capture_output * 1e3:.1f} ps")
            tau_op, curves["register"], register_setup = bench.register()
            figures["tau_register_op_ns"] = tau_op * 1e9
            bench.write(f"register setup at its balance {register_setup * 1e3:.1f} ps")
        finally:
            bench.write(f"{bench.run.count} runs, {bench.run.cpu_s:.1f} s of CPU")

    chain = Chain(curves["f"], curves["err"], curves["register"], delta * 1e-9, capture_setup * 1e-9,
                  capture_output * 1e-9, register_setup * 1e-9)
    period_s = period_ns * 1e-9
    for name in ("f", "err", "dout", "register"):
        print(f"tau_{name}_ns = {curves[name].tau_s * 1e9:.5f}")
        print(f"window_{name}_ps = {curves[name].window_s * 1e12:.5g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    for name, stage in zip(("f", "err", "register"), chain.stages(period_s)):
        print(f"resolve_{name}_ns = {stage.resolve_s * 1e9:.4f}")
    print(f"delta_ns = {delta:.4f}")
    print(f"period_ns = {period_ns:.4f}")
    print(f"mtbf_years = {chain.mtbf_s(period_s) / SECONDS_PER_YEAR:.4g}")
    print(f"shortest_period_ns = {chain.shortest_period_s(MTBF_TARGET_YEARS * SECONDS_PER_YEAR) * 1e9:.4f}")
    print(f"runs = {bench.run.count}")
    print(f"cpu_s = {bench.run.cpu_s:.1f}")


if __name__ == "__main__":
    sys.exit(bench_command(main))
