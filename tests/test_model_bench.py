import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import bench, decks, measure
from model.decks import SetupProgram, with_mismatch
from nowmask.program import edges
from nowmask.reads import Waves

CASES = Path(__file__).parent / "cases"
VDD = 0.9


def sigmoid(x, width=0.002):
    return 1 / (1 + np.exp(-np.clip(x / width, -60, 60)))


class FakeSim:
    """Stands in for ngspice: returns the waves that `make(name, stop)` gives."""

    def __init__(self, make):
        self.make = make
        self.log = open("/dev/null", "w")
        self.header = self.netlist = "unused"
        self.flat = True
        self.runs = []

    def simulate(self, name, build, wanted, stop_ns):
        self.runs.append(name)
        waves = self.make(name, stop_ns)
        missing = set(wanted) - set(waves.signals)
        if missing:
            raise ValueError(f"columns missing: {sorted(missing)}")
        return waves


# WAVEFORM MEASURES
def test_trip_point_of_a_falling_ramp():
    ramp = np.linspace(VDD, 0, 901)
    output = VDD * sigmoid(0.4 - ramp)
    assert measure.trip_point(ramp, output, VDD) == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("output", [np.zeros(901), np.full(901, VDD), np.full(901, math.nan)])
def test_sense_that_never_trips_fails(output):
    with pytest.raises(ValueError):
        measure.trip_point(np.linspace(VDD, 0, 901), output, VDD)


def test_sense_tripping_on_a_rising_input_fails():
    ramp = np.linspace(0, VDD, 901)
    with pytest.raises(ValueError):
        measure.trip_point(ramp, VDD * sigmoid(ramp - 0.4), VDD)


def test_harmonic_and_plain_means_of_a_linear_current():
    # I = k V: the harmonic mean over [a, b] is (b - a) k / ln(b / a), the plain mean k (a + b) / 2
    levels = np.linspace(0.2, 0.9, 701)
    currents = 10.0 * levels
    assert measure.harmonic_mean(levels, currents, 0.4, 0.9) == pytest.approx(0.5 * 10 / math.log(0.9 / 0.4), rel=1e-5)
    assert measure.mean(levels, currents, 0.4, 0.9) == pytest.approx(10 * 0.65, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.1, 0.9), (0.4, 1.0), (0.9, 0.4)])
def test_means_outside_the_ramp_fail(low, high):
    levels = np.linspace(0.2, 0.9, 71)
    with pytest.raises(ValueError):
        measure.mean(levels, levels, low, high)


def test_harmonic_mean_of_a_current_that_stops_fails():
    levels = np.linspace(0.2, 0.9, 71)
    with pytest.raises(ValueError):
        measure.harmonic_mean(levels, levels - 0.5, 0.3, 0.9)


def ramp_waves(length, capacitance_f, conductance_s, start=2.0, low=0.27):
    time = np.linspace(0, start + 2 * length, 40001)
    volts = np.interp(time, [0, start, start + length, time[-1] + 1], [VDD, VDD, low, low])
    slope = np.gradient(volts, time * 1e-9)
    return time, volts, capacitance_f * slope - conductance_s * volts  # through the source, charge leaving RBL


def test_capacitance_from_two_ramps_drops_the_level_current():
    # 25 fF and a 2 uS path to ground: the path's charge doubles on the slow ramp and cancels
    fast, slow = ramp_waves(2.0, 25e-15, 2e-6), ramp_waves(4.0, 25e-15, 2e-6)
    charges = [-measure.ramp_charge(*waves, 2.0, 0.45) for waves in (fast, slow)]
    assert measure.capacitance_ff(*charges, VDD - 0.45) == pytest.approx(25.0, rel=2e-3)
    # swapped ramps give a wrong capacitance
    assert measure.capacitance_ff(charges[1], charges[0], VDD - 0.45) != pytest.approx(25.0, rel=0.05)


@pytest.mark.parametrize("fast, slow, swing", [(1e-5, 3e-5, 0.45), (1e-5, 1.5e-5, 0.0), (math.nan, 1e-5, 0.45),
                                               (None, 1e-5, 0.45)])
def test_capacitance_of_garbled_charges_fails(fast, slow, swing):
    with pytest.raises(ValueError):
        measure.capacitance_ff(fast, slow, swing)


# BLOCK RUN
def block_waves(name, stop, trips=True):
    time = np.arange(0, stop + 1e-9, 0.005)
    start = decks.RAMP_START_NS
    ramp = np.interp(time, [0, start, stop], [VDD, VDD, decks.LOWEST_SHARE * VDD])
    signals = {
        "ramp": ramp,
        "cell": 1e-5 * ramp,  # 10 uA/V
        "keeper": -1e-6 * (VDD - ramp),  # 1 uA/V below VDD, into RBL
        "trip": VDD * sigmoid(0.4 - ramp) if trips else np.zeros_like(ramp),
    }
    signals.update({f"leak{k}": np.full_like(ramp, -2e-9) for k in range(len(decks.LEAK_LEVELS))})
    return Waves(time=time, signals=signals)


def test_block_figures_of_known_currents():
    result = bench.blocks(FakeSim(block_waves), VDD)
    assert result.v_trip == pytest.approx(0.4, abs=1e-3)
    assert result.i_cell_ua == pytest.approx(0.5 * 10 / math.log(0.9 / 0.4), rel=2e-3)
    assert result.i_keep_ua == pytest.approx(0.25, rel=2e-3)
    assert result.float_leak_na == pytest.approx([2.0] * len(decks.LEAK_LEVELS))
    assert result.float_keeper_ua[0] == pytest.approx(0.0, abs=1e-6)
    assert result.float_keeper_ua[-1] == pytest.approx(0.7 * VDD, rel=1e-3)


def test_block_run_whose_sense_never_trips_fails():
    with pytest.raises(ValueError):
        bench.blocks(FakeSim(lambda name, stop: block_waves(name, stop, trips=False)), VDD)


def test_block_run_with_a_column_missing_fails():
    def short(name, stop):
        waves = block_waves(name, stop)
        del waves.signals["keeper"]
        return waves

    with pytest.raises(ValueError):
        bench.blocks(FakeSim(short), VDD)


# THE PORT'S READ
def read_waves(name, stop, so_rises=True, clkb_rise=0.35):
    """The pin's CLK 0.1 ns after each source edge, colcore's CLK 0.3 ns after the pin, CLKB rising 0.25 ns after
    the pin falls (clkb_rise less the pin's 0.1 ns); RWL 0.7 ns after the source edge, RBL falling 0.3 V/ns from
    0.8 ns, SO at 2.9 ns."""
    timing = edges(decks.read_program())
    time = np.arange(0, stop, 0.002)
    rise = timing.rise[2]

    def clock(delay_rise, delay_fall):
        return VDD * sum(sigmoid(time - edge - delay_rise) - sigmoid(time - low - delay_fall)
                         for edge, low in zip(timing.rise, timing.fall))

    signals = {
        "clk": clock(0.1, 0.1),
        "clk_core": clock(0.4, 0.4),
        "clkb_core": VDD - clock(0.2, clkb_rise),
        "rwl": VDD * sigmoid(time - rise - 0.7),
        "rbl": VDD - np.clip(time - (rise + 0.8), 0, 3) * 0.3,
        "so": VDD * sigmoid(time - rise - 2.9) if so_rises else np.zeros_like(time),
    }
    return Waves(time=time, signals=signals)


def test_port_read_edges():
    # RBL reaches the 0.45 V trip at 2.3 ns
    result = bench.port_read(FakeSim(read_waves), VDD, 0.45)
    assert result.t_clk_to_rwl_ns == pytest.approx(0.6, abs=2e-3)
    assert result.access_ns == pytest.approx(2.2, abs=2e-3)
    assert result.t_read_ns == pytest.approx(2.8, abs=2e-3)
    assert result.t_discharge_ns == pytest.approx(1.6, abs=2e-3)
    assert result.t_sense_ns == pytest.approx(0.6, abs=2e-3)
    assert result.clk_delay_ns == pytest.approx(0.3, abs=2e-3)
    assert result.clkb_delay_ns == pytest.approx(0.25, abs=2e-3)


def test_port_read_times_a_slow_clkb():
    # a weak CLKB driver: colcore's CLKB rises 1.4 ns after the pin falls, beyond the pin's own edge search
    result = bench.port_read(FakeSim(lambda name, stop: read_waves(name, stop, clkb_rise=1.5)), VDD, 0.45)
    assert result.clkb_delay_ns == pytest.approx(1.4, abs=2e-3)
    assert result.clk_delay_ns == pytest.approx(0.3, abs=2e-3)


def test_port_read_without_an_so_edge_fails():
    with pytest.raises(ValueError):
        bench.port_read(FakeSim(lambda name, stop: read_waves(name, stop, so_rises=False)), VDD, 0.45)


# THE STORE'S SETUP
LAG = 2.0
READ = bench.PortRead(t_clk_to_rwl_ns=0.6, access_ns=2.5, t_read_ns=3.1, t_discharge_ns=1.4, t_sense_ns=1.1,
                      clk_delay_ns=0.3, clkb_delay_ns=0.25)


class FakeStore:
    """colcore as a set of edges: CLK at colcore 0.28 ns after the pin, CLKB `clkb` (0.22) ns after its falling
    edge; F is set when SO leads CLKB by `sample` ns, ERR when SO leads the closing CLK by `close` ns."""

    def __init__(self, sample, close, clkb=0.22):
        self.sample, self.close, self.clkb = sample, close, clkb
        self.programs = []

    def __call__(self, name, stop):
        program = self.programs[-1]
        time = np.arange(0, stop + 1e-9, 0.001)
        so_at = program.rwl_ns + LAG
        signals = {"clk": np.zeros_like(time), "clk_core": np.zeros_like(time), "clkb_core": np.full_like(time, VDD),
                   "rwl": VDD * sigmoid(time - program.rwl_ns), "so": VDD * sigmoid(time - so_at)}
        f = err = 0.0
        if program.start_ns is not None:
            rises = [program.start_ns, program.close_ns]
            signals["clk"] = VDD * sum(sigmoid(time - r) - sigmoid(time - r - program.period_ns / 2) for r in rises)
            signals["clk_core"] = VDD * sum(sigmoid(time - r - 0.28) - sigmoid(time - r - program.period_ns / 2 - 0.28)
                                            for r in rises)
            signals["clkb_core"] = VDD - VDD * sum(sigmoid(time - r - 0.1) - sigmoid(time - r - program.period_ns / 2 - self.clkb)
                                                   for r in rises)
            sample_at = program.fall_ns + self.clkb
            f = VDD if so_at < sample_at - self.sample else 0.0
            err = VDD if f == 0.0 and so_at < program.close_ns + 0.28 - self.close else 0.0
        signals["f"] = np.full_like(time, f)
        signals["err"] = np.full_like(time, err)
        return Waves(time=time, signals=signals)


def setup_bench(store, read=READ):
    sim = FakeSim(store)
    setup = bench.Setup.__new__(bench.Setup)
    setup.sim, setup.vdd, setup.read = sim, VDD, read

    def simulate(name, program):
        store.programs.append(program)
        return sim.simulate(name, None, decks.setup_probes(), program.stop_ns)

    setup.simulate = simulate
    setup.lag = setup.wordline_lag()
    return setup


@pytest.mark.parametrize("sample", [0.03, -0.12, 0.7])
def test_setup_of_m_is_found_against_clkb(sample):
    setup = setup_bench(FakeStore(sample=sample, close=0.9))
    assert setup.lag == pytest.approx(LAG, abs=2e-3)
    assert setup.sample() == pytest.approx(sample, abs=0.01)


def test_setup_of_m_is_found_against_a_late_clkb():
    # a weak CLKB driver: CLKB rises 1.3 ns after the pin falls, and the port's run has measured that delay
    late = replace(READ, clkb_delay_ns=1.3)
    setup = setup_bench(FakeStore(sample=0.4, close=0.9, clkb=1.3), late)
    assert setup.sample() == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("close", [0.9, 0.2])
def test_setup_at_the_window_close_is_found_against_clk(close):
    setup = setup_bench(FakeStore(sample=0.03, close=close))
    assert setup.close() == pytest.approx(close, abs=0.015)


def test_setup_outside_the_bracket_fails():
    setup = setup_bench(FakeStore(sample=3.3, close=0.9))
    with pytest.raises(RuntimeError):
        setup.sample()


# MISMATCH HEADER
def test_mismatch_header_is_the_plain_header_drawn():
    drawn = with_mismatch((CASES / "header_sample_plain.spice").read_text())
    assert drawn == (CASES / "header_sample.spice").read_text()


@pytest.mark.parametrize("name", ["header_sample.spice", "header_garbled.spice"])
def test_mismatch_header_from_a_drawn_or_garbled_header_fails(name):
    with pytest.raises(ValueError):
        with_mismatch((CASES / name).read_text())


def test_mismatch_header_of_nothing_fails():
    with pytest.raises(ValueError):
        with_mismatch("")


def test_decks_include_signoff_header_and_netlist(port_files):
    program = SetupProgram(6.0, 1.0, 2.0, 8.0)
    header, netlist = port_files
    for text in (decks.blocks(header, netlist, VDD, "out.txt"),
                 decks.mismatch(header, netlist, VDD, "out.txt", 3),
                 decks.charge(header, netlist, VDD, 2.0, "out.txt"),
                 decks.port_read(header, netlist, VDD, "out.txt")[0],
                 decks.setup(header, netlist, VDD, program, "out.txt")):
        assert f".include {header}\n.include {netlist}\n" in text
        assert "wrdata out.txt" in text
    assert decks.mismatch(header, netlist, VDD, "out.txt", 3).count("cell8t\n") == 3


def test_far_cells_merge_where_every_wordline_stays_off(port_files):
    header, netlist = port_files
    setup = decks.setup(header, netlist, VDD, SetupProgram(6.0, 1.0, 2.0, 8.0), "out.txt")
    charge = decks.charge(header, netlist, VDD, 2.0, "out.txt")
    read = decks.port_read(header, netlist, VDD, "out.txt")[0]
    assert " rbl vdd 0 array_idle" in setup and "xarr.xcell3.q" not in setup and "xarr.xcell15.q" in setup
    assert charge.count(" vdd 0 array_idle") == 2 and "xarr_fast.xcell3.q" not in charge
    assert " vdd 0 nowmask_idle" in read and "xrow3.hold" not in read


# CORNERS THAT NEED THE RATES
@pytest.mark.parametrize("corner, needed", [("ss_0p90V_m40C", True), ("ff_1p32V_125C", True),
                                            ("tt_1p20V_27C", False), ("sf_0p90V_m40C", False),
                                            ("fs_1p32V_125C", False)])
def test_rates_are_measured_where_a_row_reads_them(corner, needed):
    assert bench.rates_read_at(corner) is needed


def test_a_rate_row_without_corners_holds_everywhere(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "m"\nfigure = "model.md_to_tf_period_ratio"\nmax = 0.7\n')
    assert bench.rates_read_at("tt_1p20V_27C", limits)
    limits.write_text('[[spec]]\nname = "a"\nfigure = "model.access_error_pct"\nmax = 10\n')
    with pytest.raises(ValueError):
        bench.rates_read_at("tt_1p20V_27C", limits)


@pytest.mark.parametrize("cell, keep, expected", [(6.0, 1.0, 1.0 + 0.05), (11.0, 1.0, 0.5 + 0.05)])
def test_access_is_the_discharge_and_the_sense(cell, keep, expected):
    from model import rates
    # 10 fF over 0.5 V at the net current, then 50 ps of sense
    assert rates.access_ns(10.0, 1.2, 0.7, cell, keep, 0.05) == pytest.approx(expected)
