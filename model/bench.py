"""Model bench: the model's parameters from block runs at the corner, its figures, and the transistors' access."""

import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nowmask.balance import EDGE_SEARCH_NS, bisect
from nowmask.program import edges
from nowmask.spice import RETRY_OPTIONS, ROOT, Run, bench_command, drawn_core, read_wrdata, run_ngspice

from . import decks, measure, rates
from .parameters import FILE_NAME, save

MISMATCH_INSTANCES = 100
LEAK_SETTLE_NS = 5.0  # idle cells are averaged from this long after the ramp's start
FIRM = 0.8  # share of VDD above which F and ERR count as high, as the detection benches take them

# STORE SETUP
# Bisection periods over the port's CLK to SO time. M's setup is taken near the fault-free period (about 3.5
# times that time on the drawn core), where timing faults set in; F is sampled about 1.5 ns after the falling
# edge at ss there and must have decided before the window closes. The closing setup is taken near 0.7 of the
# fault-free period, where late reads run into the window's close.
M_PERIOD_SHARE = 3.5
CLOSE_PERIOD_SHARE = 2.4
M_BRACKET_NS = (-3.0, 0.5)  # SO at 50% against CLKB's rise at colcore; M takes SO about 1.8 ns late at ss on the drawn core
M_STEPS = 8
CLOSE_AFTER_SAMPLE_NS = 0.3  # earliest SO of the closing bisection after CLKB's rise, past M's aperture
CLOSE_LATE_NS = 0.8  # latest SO of the closing bisection after CLK's rise that closes the window; the sense latches take SO for a while after it at ss
CLOSE_STEPS = 8
EARLIEST_RWL_NS = 0.5  # wordline source edges start after the drivers have settled from uic
LIMITS = ROOT / "signoff/nowmask.limits.toml"


RATE_FIGURES = ("model.md_to_tf_period_ratio", "model.false_error_rate_4x")


def project_kit():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["kit"]


def rates_read_at(corner, limits=LIMITS):
    """Whether a row reads the model's rates at this corner. The rates need the mismatch spread and both
    setups, 18 of the bench's 21 runs; the access error alone needs the blocks, the read and C_rbl."""
    with open(limits, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    rows = [spec for spec in specs if spec.get("figure") in RATE_FIGURES]
    if not rows:
        raise ValueError(f"{limits} has no row on the model's rates")
    return any(corner in spec.get("corners", [corner]) for spec in rows)


class Simulator:
    def __init__(self, folder, log):
        self.run = Run(folder=Path(folder))
        self.log = log
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
        self.flat = drawn_core(self.netlist)

    def simulate(self, name, build, wanted, stop_ns):
        """Write and run one deck, `build(output, extra)`; one rerun with tighter tolerances after 'timestep
        too small', any other error fails."""
        folder = self.run.folder
        folder.mkdir(parents=True, exist_ok=True)
        source, output, log = (folder / f"{name}{suffix}" for suffix in (".sp", ".txt", ".log"))
        output.unlink(missing_ok=True)
        source.write_text(build(output.name, ""))
        before = self.run.cpu_s
        problem = run_ngspice(folder, source, log, self.run)
        if problem and "timestep too small" in problem.lower():
            source.rename(folder / f"{name}.first.sp")
            log.rename(folder / f"{name}.first.log")
            source.write_text(build(output.name, RETRY_OPTIONS))
            problem = run_ngspice(folder, source, log, self.run)
        if problem:
            raise RuntimeError(f"ngspice failed in {source}: {problem}")
        self.log.write(f"{name}: {self.run.cpu_s - before:.1f} s of CPU\n")
        waves = read_wrdata(output, wanted)
        if waves.time[-1] < stop_ns - 0.01:
            raise RuntimeError(f"{source} stopped at {waves.time[-1]:.3f} ns")
        output.unlink()
        return waves


# BLOCKS
@dataclass(frozen=True)
class Blocks:
    v_trip: float
    i_cell_ua: float
    i_keep_ua: float
    float_volts: tuple
    float_keeper_ua: tuple
    float_leak_na: tuple


def blocks(sim, vdd):
    start, stop = decks.RAMP_START_NS, decks.RAMP_START_NS + decks.RAMP_NS
    waves = sim.simulate("blocks", lambda output, extra: decks.blocks(sim.header, sim.netlist, vdd, output, extra),
                         decks.BLOCK_PROBES, stop)
    time, ramp = waves.time, waves.signals["ramp"]
    ramping = time >= start
    v_trip = measure.trip_point(ramp[ramping], waves.signals["trip"][ramping], vdd)
    levels, cell = measure.curve(time, ramp, waves.signals["cell"] * 1e6, start, stop)
    i_cell = measure.harmonic_mean(levels, cell, v_trip, vdd)
    levels, keeper = measure.curve(time, ramp, -waves.signals["keeper"] * 1e6, start, stop)
    i_keep = measure.mean(levels, keeper, v_trip, vdd)

    # the idle cells hold their levels, so their currents are averaged in time
    settled = time >= start + LEAK_SETTLE_NS
    float_volts = tuple(share * vdd for share in decks.LEAK_LEVELS)
    leak = tuple(float(-np.trapezoid(waves.signals[f"leak{index}"][settled], time[settled])
                       / (time[settled][-1] - time[settled][0]) * 1e9) for index in range(len(decks.LEAK_LEVELS)))
    keeper_at = tuple(float(value) for value in np.interp(float_volts, levels, keeper))
    return Blocks(v_trip, i_cell, i_keep, float_volts, keeper_at, leak)


def mismatch(sim, vdd, v_trip):
    """Spread of the cell current and the trip point over separate instances with the kit's mismatch."""
    header = sim.run.folder / "header_mismatch.spice"
    header.write_text(decks.with_mismatch(Path(sim.header).read_text()))
    start, stop = decks.RAMP_START_NS, decks.RAMP_START_NS + decks.RAMP_NS
    waves = sim.simulate("mismatch", lambda output, extra: decks.mismatch(header, sim.netlist, vdd, output,
                                                                          MISMATCH_INSTANCES, extra),
                         decks.mismatch_probes(MISMATCH_INSTANCES), stop)
    time, ramp = waves.time, waves.signals["ramp"]
    ramping = time >= start
    trips, cells = [], []
    for k in range(MISMATCH_INSTANCES):
        trips.append(measure.trip_point(ramp[ramping], waves.signals[f"trip{k}"][ramping], vdd))
        levels, cell = measure.curve(time, ramp, waves.signals[f"cell{k}"] * 1e6, start, stop)
        cells.append(measure.harmonic_mean(levels, cell, v_trip, vdd))
    trips, cells = np.array(trips), np.array(cells)
    sim.log.write(f"mismatch, {MISMATCH_INSTANCES} instances: trip {trips.mean():.5f} V sigma "
                  f"{trips.std(ddof=1) * 1e3:.3f} mV, cell {cells.mean():.4f} uA sigma {cells.std(ddof=1):.4f} uA\n")
    return float(trips.std(ddof=1)), float(cells.std(ddof=1))


# THE PORT'S READ
@dataclass(frozen=True)
class PortRead:
    t_clk_to_rwl_ns: float
    access_ns: float  # RWL at 50% to SO at 50%
    t_read_ns: float  # CLK at the pin to SO at 50%
    t_discharge_ns: float  # RWL at 50% to RBL at the trip point
    t_sense_ns: float  # RBL at the trip point to SO at 50%
    clk_delay_ns: float  # pin to colcore's CLK, rising
    clkb_delay_ns: float  # pin falling to colcore's CLKB rising


def port_read(sim, vdd, v_trip):
    timing = edges(decks.read_program())
    waves = sim.simulate("read", lambda output, extra: decks.port_read(sim.header, sim.netlist, vdd, output, extra,
                                                                       sim.flat)[0],
                         decks.READ_PROBES, timing.end_ns)
    time, signal, half = waves.time, waves.signals, vdd / 2
    rise, fall = timing.rise[2], timing.fall[2]
    pin = measure.edge(time, signal["clk"], half, rise, rise + EDGE_SEARCH_NS, what="CLK at the pin")
    wordline = measure.edge(time, signal["rwl"], half, pin, fall, what="RWL of the critical row")
    sense = measure.edge(time, signal["so"], half, wordline, fall, what="SO")
    trip = measure.edge(time, signal["rbl"], v_trip, wordline, fall, rising=False, what="RBL")
    # colcore's clocks are searched up to the pin's next edge, so that a slow clock buffer is measured, not lost
    core = measure.edge(time, signal["clk_core"], half, pin, fall, what="colcore's CLK")
    pin_fall = measure.edge(time, signal["clk"], half, fall, fall + EDGE_SEARCH_NS, rising=False, what="CLK at the pin")
    core_b = measure.edge(time, signal["clkb_core"], half, pin_fall, timing.rise[3], what="colcore's CLKB")
    return PortRead(wordline - pin, sense - wordline, sense - pin, trip - wordline, sense - trip, core - pin,
                    core_b - pin_fall)


def rbl_capacitance(sim, vdd, v_trip, discharge_ns):
    """C_rbl over the swing from VDD to the trip point, from ramps as steep as the read's discharge."""
    ramp_ns = discharge_ns * (1 - decks.LOWEST_SHARE) * vdd / (vdd - v_trip)
    stop = decks.CHARGE_SETTLE_NS + 2 * ramp_ns + 0.1
    waves = sim.simulate("charge", lambda output, extra: decks.charge(sim.header, sim.netlist, vdd, ramp_ns, output,
                                                                      extra, sim.flat),
                         decks.CHARGE_PROBES, stop)
    charges = [-measure.ramp_charge(waves.time, waves.signals[f"ramp_{name}"], waves.signals[name],
                                    decks.CHARGE_SETTLE_NS, v_trip) for name in ("fast", "slow")]
    sim.log.write(f"charge from VDD to the trip point: {charges[0]:.5g} A ns in {ramp_ns:.4f} ns ramps, "
                  f"{charges[1]:.5g} A ns in twice that\n")
    return measure.capacitance_ff(*charges, vdd - v_trip)


# THE STORE'S SETUP
@dataclass(frozen=True)
class SetupStep:
    offset_ns: float
    sense_ns: float | None  # SO at 50%
    edge_ns: float  # the colcore clock edge that the offset refers to
    early: bool


class Setup:
    """Bisections on colcore of the start of the 0-read's discharge, each step one run. Offsets are SO at 50%
    against a clock edge at colcore, and the wordline follows from the lag of SO behind its source edge."""

    def __init__(self, sim, vdd, read):
        self.sim = sim
        self.vdd = vdd
        self.read = read
        self.lag = self.wordline_lag()

    def simulate(self, name, program):
        return self.sim.simulate(name, lambda output, extra: decks.setup(self.sim.header, self.sim.netlist, self.vdd,
                                                                         program, output, extra, self.sim.flat),
                                 decks.setup_probes(self.sim.flat), program.stop_ns)

    def wordline_lag(self):
        """RWL0's source edge to SO at 50%, with the clock held low."""
        rwl = EARLIEST_RWL_NS
        stop = rwl + 2 * self.read.access_ns + 0.5
        waves = self.simulate("setup_lag", decks.SetupProgram(self.read.t_read_ns, None, rwl, stop))
        sense = measure.edge(waves.time, waves.signals["so"], self.vdd / 2, rwl, stop, what="SO")
        self.sim.log.write(f"RWL0 source to SO {sense - rwl:.4f} ns\n")
        return sense - rwl

    def start(self, earliest_offset_ns, edge_ns):
        """Pin's first rising edge, late enough for the earliest wordline of the bracket."""
        return max(1.0, EARLIEST_RWL_NS - (edge_ns + earliest_offset_ns - self.lag))

    def search(self, name, period, bracket, steps, edge_ns, outcome, periods, clock):
        """Bisection of SO against a colcore clock edge (edge_ns after the pin's first rising edge, for the
        bracket); outcome(waves, program) tells the early side, and each run lasts `periods` periods from that
        rising edge. Returns the edge less SO at the balance, as measured."""
        start = self.start(bracket[0], edge_ns)
        found = {}

        def step(offset):
            rwl = start + edge_ns + offset - self.lag
            program = decks.SetupProgram(period, start, rwl, start + periods * period + 0.05)
            waves = self.simulate(f"{name}_{len(found):02d}", program)
            edge_at = clock(waves, program)
            sense = measure.crossing(waves.time, waves.signals["so"], self.vdd / 2, rwl, program.stop_ns)
            early = outcome(waves, program)
            found[offset] = SetupStep(offset, sense, edge_at, early)
            self.sim.log.write(f"{name} SO {'none' if sense is None else f'{sense - edge_at:+.4f} ns'} against the "
                               f"edge, {'early' if early else 'late'}\n")
            return early

        _, early_end, late_end = bisect(step, bracket[0], bracket[1], steps)
        for end, side in ((early_end, True), (late_end, False)):
            if end not in found and step(end) is not side:
                raise RuntimeError(f"{name}: the bracket end {end:+.3f} ns is not on its side")
        ends = [found[early_end], found[late_end]]
        if any(s.sense_ns is None for s in ends):
            raise RuntimeError(f"{name}: SO does not cross VDD/2 at an end of the final bracket")
        return float(np.mean([s.edge_ns - s.sense_ns for s in ends]))

    def clock_edge(self, name, after, rising):
        """The colcore clock's edge after the pin's edge at after(program), within the half period behind it."""
        def edge(waves, program):
            start = after(program)
            stop = start + program.period_ns / 2
            return measure.edge(waves.time, waves.signals[name], self.vdd / 2, start, stop, rising,
                                what=f"colcore's {name}")
        return edge

    def sample(self):
        """How long before CLKB's rise at colcore SO must cross for F to be firm before the window closes."""
        def f_set(waves, program):
            return waves.at("f", program.close_ns - 0.05) > FIRM * self.vdd

        period = M_PERIOD_SHARE * self.read.t_read_ns
        edge_ns = period / 2 + self.read.clkb_delay_ns
        return self.search("setup_m", period, M_BRACKET_NS, M_STEPS, edge_ns, f_set, 1.0,
                           self.clock_edge("clkb_core", lambda program: program.fall_ns, True))

    def close(self):
        """How long before CLK's rise at colcore, the one that closes the window, a late SO must cross for the ERR
        flop to take it."""
        def err_high(waves, program):
            return waves.at("err", program.controller_ns) > FIRM * self.vdd

        period = CLOSE_PERIOD_SHARE * self.read.t_read_ns
        edge_ns = period + self.read.clk_delay_ns
        bracket = (period / 2 + self.read.clkb_delay_ns + CLOSE_AFTER_SAMPLE_NS - edge_ns, CLOSE_LATE_NS)
        return self.search("setup_close", period, bracket, CLOSE_STEPS, edge_ns, err_high, 1.5,
                           self.clock_edge("clk_core", lambda program: program.close_ns, True))


# FIGURES
def measure_access(sim, vdd):
    block = blocks(sim, vdd)
    read = port_read(sim, vdd, block.v_trip)
    c_rbl = rbl_capacitance(sim, vdd, block.v_trip, read.t_discharge_ns)
    return block, read, c_rbl


def measure_parameters(sim, vdd):
    block, read, c_rbl = measure_access(sim, vdd)
    v_trip_sigma, i_cell_sigma = mismatch(sim, vdd, block.v_trip)
    setup = Setup(sim, vdd, read)
    t_setup_m = setup.sample() - read.clkb_delay_ns
    t_setup_close = setup.close() - read.clk_delay_ns
    parameters = rates.Parameters(
        vdd=vdd, t_clk_to_rwl_ns=read.t_clk_to_rwl_ns, c_rbl_ff=c_rbl, v_trip=block.v_trip, v_trip_sigma=v_trip_sigma,
        i_cell_ua=block.i_cell_ua, i_cell_sigma_ua=i_cell_sigma, i_keep_ua=block.i_keep_ua,
        t_sense_ns=read.t_sense_ns, t_setup_m_ns=t_setup_m, t_setup_close_ns=t_setup_close,
        float_volts=block.float_volts, float_keeper_ua=block.float_keeper_ua, float_leak_na=block.float_leak_na)
    return parameters, read


def report(figures, run, **counts):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"runs = {run.count}")
    print(f"cpu_s = {run.cpu_s:.1f}")


def access_error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise ValueError(f"transistor access {transistor_ns} ns is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        corner, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench under signoff")
    if os.environ.get("SIGNOFF_SEED"):
        raise SystemExit("the model bench draws its own mismatch; run it at a corner without --samples")
    # make sweep asks for the rates at any corner
    if not (os.environ.get("NOWMASK_MODEL_RATES") or rates_read_at(corner)):
        return access_only(folder, vdd)
    with open(folder / "model.log", "w") as log:
        sim = Simulator(folder, log)
        try:
            parameters, read = measure_parameters(sim, vdd)
        finally:
            log.write(f"{sim.run.count} runs, {sim.run.cpu_s:.1f} s of CPU\n")
        save(folder / FILE_NAME, parameters, project_kit(), corner, temp)
        result = rates.figures(parameters)
    figures = {
        "access_error_pct": access_error_pct(result["model_access_ns"], read.access_ns),
        "md_to_tf_period_ratio": result["md_to_tf_period_ratio"],
        "false_error_rate_4x": result["false_error_rate_4x"],
        "model_access_ns": result["model_access_ns"],
        "access_ns": read.access_ns,
        "model_read_ns": result["model_read_ns"],
        "read_ns": read.t_read_ns,
        "model_tff_ns": result["model_tff_ns"],
        "tf_period_ns": result["tf_period_ns"],
        "md_period_ns": result["md_period_ns"],
        "missed_detection_rate_4x": result["missed_detection_rate_4x"],
        "t_clk_to_rwl_ns": parameters.t_clk_to_rwl_ns,
        "c_rbl_ff": parameters.c_rbl_ff,
        "v_trip_v": parameters.v_trip,
        "v_trip_sigma_mv": parameters.v_trip_sigma * 1e3,
        "i_cell_ua": parameters.i_cell_ua,
        "i_cell_sigma_ua": parameters.i_cell_sigma_ua,
        "i_keep_ua": parameters.i_keep_ua,
        "t_sense_ns": parameters.t_sense_ns,
        "cell_leak_na": parameters.float_leak_na[0],
        "t_setup_m_ns": parameters.t_setup_m_ns,
        "t_setup_close_ns": parameters.t_setup_close_ns,
    }
    report(figures, sim.run, trials=rates.TRIALS)


def access_only(folder, vdd):
    """The access error alone, at a corner where no row reads the rates."""
    with open(folder / "model.log", "w") as log:
        sim = Simulator(folder, log)
        try:
            block, read, c_rbl = measure_access(sim, vdd)
        finally:
            log.write(f"{sim.run.count} runs, {sim.run.cpu_s:.1f} s of CPU, access only\n")
    model_access = rates.access_ns(c_rbl, vdd, block.v_trip, block.i_cell_ua, block.i_keep_ua, read.t_sense_ns)
    figures = {
        "access_error_pct": access_error_pct(model_access, read.access_ns),
        "model_access_ns": model_access,
        "access_ns": read.access_ns,
        "t_clk_to_rwl_ns": read.t_clk_to_rwl_ns,
        "c_rbl_ff": c_rbl,
        "v_trip_v": block.v_trip,
        "i_cell_ua": block.i_cell_ua,
        "i_keep_ua": block.i_keep_ua,
        "t_sense_ns": read.t_sense_ns,
    }
    report(figures, sim.run)


if __name__ == "__main__":
    sys.exit(bench_command(main))
