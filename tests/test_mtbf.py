import math
from pathlib import Path

import numpy as np
import pytest

from nowmask.mtbf import (
    ERR_CAPTURE, RECORD, Chain, Curve, Stage, fit_side, periods, read_figures, regeneration_tau,
    resolution_curve, resolution_time, split_probability, store_cut, store_sections, worst,
)
from nowmask.spice import read_wrdata

CASES = Path(__file__).parent / "cases"
STORE = Path(__file__).resolve().parent.parent / "spice/store.sp"


# SYNTHETIC RESOLUTION CURVES
# Offsets as a bisection leaves them: halving from 300 ps to about 2 fs.
OFFSETS = np.array([300e-12 / 2 ** step for step in range(18)])
TAU, CLEAN, KNEE = 63e-12, 0.53e-9, 8e-12
WINDOW = KNEE * math.exp(CLEAN / TAU)


def curve_points(tau=TAU, clean=CLEAN, knee=KNEE, late_knee=None):
    early = [(-x, float(resolution_time(x, clean, tau, knee))) for x in OFFSETS]
    late = [(x, float(resolution_time(x, clean, tau, late_knee or knee))) for x in OFFSETS]
    return early + late


def test_fit_gives_back_tau_and_window():
    side = fit_side(OFFSETS, resolution_time(OFFSETS, CLEAN, TAU, KNEE))
    assert side.tau_s == pytest.approx(TAU, rel=0.02)
    assert side.window_s == pytest.approx(WINDOW, rel=0.05)


def test_fit_catches_a_factor_of_two():
    side = fit_side(OFFSETS, resolution_time(OFFSETS, CLEAN, 2 * TAU, KNEE))
    assert side.tau_s == pytest.approx(2 * TAU, rel=0.02)
    assert not side.tau_s == pytest.approx(TAU, rel=0.5)
    side = fit_side(OFFSETS, resolution_time(OFFSETS, CLEAN, TAU, 2 * KNEE))
    assert side.window_s == pytest.approx(2 * WINDOW, rel=0.05)


def test_pure_exponential_gives_its_window():
    # t_r = τ ln(T_W / Δt) over the deep offsets alone
    deep = OFFSETS[8:]
    side = fit_side(deep, TAU * np.log(WINDOW / deep))
    assert side.tau_s == pytest.approx(TAU, rel=0.03)
    assert side.window_s == pytest.approx(WINDOW, rel=0.1)


def test_curve_takes_the_larger_tau_and_both_sides():
    curve = resolution_curve(curve_points(late_knee=3 * KNEE), 1e-15, TAU / 2)
    assert curve.tau_s == pytest.approx(TAU, rel=0.02)
    assert curve.windows_s["late"] == pytest.approx(3 * WINDOW, rel=0.05)
    assert curve.window_s == pytest.approx(3 * WINDOW, rel=0.05)
    assert curve.window_sum_s == pytest.approx(4 * WINDOW, rel=0.05)

    # A metastable point's τ above the fits' counts, and the windows are fitted again at it. Beyond the
    # measured points (1.4 ns from the clock) the slower line then lies above the true one.
    slower = resolution_curve(curve_points(), 1e-15, 1.5 * TAU)
    assert slower.tau_s == 1.5 * TAU
    assert slower.windows_s["early"] * math.exp(-1.4e-9 / slower.tau_s) > 10 * WINDOW * math.exp(-1.4e-9 / TAU)


def test_one_sided_curve_counts_its_side_twice():
    curve = resolution_curve(curve_points(), 1e-15, TAU, sides=("early",))
    assert curve.window_sum_s == pytest.approx(2 * WINDOW, rel=0.05)


def test_points_near_the_balance_are_left_out():
    points = curve_points() + [(-1e-16, 99e-9), (2e-16, 99e-9)]  # within the bisection's own error
    curve = resolution_curve(points, 1e-15, TAU)
    assert curve.tau_s == pytest.approx(TAU, rel=0.02)


@pytest.mark.parametrize("points", [
    [(-1e-12, 1e-9), (-2e-12, 0.9e-9)],  # too few
    [(-1e-12, math.nan)] * 6,
    [(0.0, 1e-9)] * 6,
])
def test_garbled_curve_fails(points):
    with pytest.raises(ValueError):
        resolution_curve(points, 0.0, TAU, sides=("early",))


def test_side_without_points_fails():
    with pytest.raises(ValueError):
        resolution_curve([p for p in curve_points() if p[0] < 0], 1e-15, TAU)


# REGENERATION
def test_tau_from_a_known_exponential():
    time = np.linspace(0, 1e-9, 4001)
    tau = 63e-12
    assert regeneration_tau(time, 1e-3 * np.exp(time / tau)) == pytest.approx(tau, rel=1e-3)
    assert regeneration_tau(time, -1e-3 * np.exp(time / (2 * tau))) == pytest.approx(2 * tau, rel=1e-3)


def test_tau_needs_the_whole_span():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        regeneration_tau(time, 1e-3 * np.exp(time / 1e-9))  # never reaches 100 mV
    with pytest.raises(ValueError):
        regeneration_tau(time, 0.05 + time)  # starts above 10 mV
    with pytest.raises(ValueError):
        regeneration_tau(time, np.full_like(time, math.nan))


@pytest.mark.parametrize("first, second", [(63e-12, 66e-12), (66e-12, 63e-12)])
def test_worst_of_two_in_either_order(first, second):
    assert worst(first, second) == 66e-12


@pytest.mark.parametrize("bad", [None, math.nan, "6e-11", True])
def test_worst_refuses_a_missing_value(bad):
    with pytest.raises(ValueError):
        worst(bad, 63e-12)
    with pytest.raises(ValueError):
        worst(63e-12, bad)


# MEAN TIME BETWEEN SPLIT DECISIONS
def test_split_probability_by_hand():
    # p0 = 1 / (1 ps √(2π)) = 3.9894e11 /s
    # F:        (1 ns / 50 ps) e^(-1 ns / 50 ps)   = 20 e^-20    = 4.1223e-8
    # ERR:      (2 ns / 100 ps) e^(-2 ns / 100 ps) = 20 e^-20    = 4.1223e-8
    # register: 10 ps e^(-4 ns / 2 ns)             = 1e-11 e^-2  = 1.3534e-12 s
    record = Stage(tau_s=50e-12, window_s=1e-9, resolve_s=1e-9)
    capture = Stage(tau_s=100e-12, window_s=2e-9, resolve_s=2e-9)
    register = Stage(tau_s=2e-9, window_s=10e-12, resolve_s=4e-9)
    expected = 3.9894228e11 * 4.1223072e-8 * 4.1223072e-8 * 1.3533528e-12
    assert split_probability(1e-12, record, capture, register) == pytest.approx(expected, rel=1e-6)

    # twice the jitter halves the density at the balance
    assert split_probability(2e-12, record, capture, register) == pytest.approx(expected / 2, rel=1e-6)


def test_split_probability_stages_are_not_interchangeable():
    record = Stage(tau_s=50e-12, window_s=1e-9, resolve_s=1e-9)
    register = Stage(tau_s=2e-9, window_s=10e-12, resolve_s=4e-9)
    assert split_probability(1e-12, record, record, register) != split_probability(1e-12, register, record, record)


@pytest.mark.parametrize("stage", [
    Stage(tau_s=0.0, window_s=1e-9, resolve_s=1e-9),
    Stage(tau_s=50e-12, window_s=math.nan, resolve_s=1e-9),
    Stage(tau_s=50e-12, window_s=1e-9, resolve_s=-0.1e-9),  # no time left to resolve
])
def test_split_probability_refuses_a_bad_stage(stage):
    good = Stage(tau_s=50e-12, window_s=1e-9, resolve_s=1e-9)
    with pytest.raises(ValueError):
        split_probability(1e-12, stage, good, good)
    with pytest.raises(ValueError):
        split_probability(1e-12, good, good, stage)


def flat_curve(tau, window):
    return Curve(tau_s=tau, windows_s={"early": window / 2, "late": window / 2}, sides={})


def chain(**changes):
    fields = dict(record=flat_curve(50e-12, 1e-9), capture=flat_curve(100e-12, 2e-9),
                  register=flat_curve(2e-9, 10e-12), delta_s=0.5e-9, capture_setup_s=-0.05e-9,
                  capture_output_s=0.3e-9, register_setup_s=0.1e-9)
    fields.update(changes)
    return Chain(**fields)


def test_chain_resolution_times():
    record, capture, register = chain().stages(5e-9)
    assert record.resolve_s == pytest.approx(2.0e-9)  # T/2 - Δ, a negative setup takes nothing away
    assert capture.resolve_s == pytest.approx(2.1e-9)  # T/2 - ERR latch - register's setup
    assert register.resolve_s == pytest.approx(5e-9)
    record, _, _ = chain(capture_setup_s=0.2e-9).stages(5e-9)
    assert record.resolve_s == pytest.approx(1.8e-9)


def test_mtbf_by_hand_and_shortest_period():
    # P = p0 (1 ns/50 ps) e^-40 (2 ns/100 ps) e^-21 10 ps e^-2.5 at T = 5 ns
    expected = 5e-9 / (3.9894228e11 * 20 * math.exp(-40) * 20 * math.exp(-21) * 1e-11 * math.exp(-2.5))
    assert chain().mtbf_s(5e-9) == pytest.approx(expected, rel=1e-6)

    target = chain().mtbf_s(4.2e-9)
    assert chain().shortest_period_s(target) == pytest.approx(4.2e-9, rel=1e-6)
    assert chain().mtbf_s(4.1e-9) < target < chain().mtbf_s(4.3e-9)


def test_shortest_period_beyond_reach_fails():
    with pytest.raises(ValueError):
        chain().shortest_period_s(chain().mtbf_s(5e-9), longest_s=4e-9)


def test_periods_by_corner():
    assert periods(["ss_0p90V_m40C=4.1", "sf_0p90V_m40C=3.1"]) == {"ss_0p90V_m40C": 4.1, "sf_0p90V_m40C": 3.1}
    for bad in (["ss_0p90V_m40C"], ["ss_0p90V_m40C=fast"], ["=4.1"], ["ss_0p90V_m40C=-1"]):
        with pytest.raises(SystemExit):
            periods(bad)


# SIMULATOR OUTPUT
def test_figures_from_a_log():
    values = read_figures((CASES / "mtbf_op_ok.log").read_text(), ["ia_0", "ib_0", "fa_0", "fb_0"])
    assert values["fa_0"] == pytest.approx(0.69184)
    assert values["ib_0"] == pytest.approx(1.46053e-15)


@pytest.mark.parametrize("case", ["mtbf_op_missing.log", "mtbf_op_garbled.log", "mtbf_op_twice.log"])
def test_missing_or_garbled_log_fails(case):
    with pytest.raises(ValueError):
        read_figures((CASES / case).read_text(), ["ia_0", "ib_0", "fa_0", "fb_0"])


def test_regeneration_from_a_waveform_file():
    saved = {"fa": "v(xcut.fa)", "fb": "v(xcut.fb)"}
    waves = read_wrdata(CASES / "mtbf_tau_ok.txt", saved)
    difference = waves.signals["fa"] - waves.signals["fb"] - (0.69184 - 0.679793)
    assert regeneration_tau(waves.time * 1e-9, difference) == pytest.approx(63e-12, rel=0.01)


@pytest.mark.parametrize("case", ["mtbf_tau_missing_column.txt", "mtbf_tau_garbled.txt"])
def test_missing_or_garbled_waveform_fails(case):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(CASES / case, {"fa": "v(xcut.fa)", "fb": "v(xcut.fb)"})


# STORE SECTIONS
def test_cut_takes_the_sections_of_the_store():
    ports, sections = store_sections(STORE.read_text())
    assert ports[:3] == ["CLK", "CLKB", "SO"]
    cut = store_cut(STORE.read_text(), RECORD.sections, RECORD.drivers, RECORD.driven)
    devices = [line.split()[0] for line in cut.text.split("\n")[1:-1]]
    assert {"xfna", "xfnb", "xft", "xd4p", "xd4n", "xmdp", "xeif"} <= set(devices)
    assert not {"xxnd", "xtail", "xdna", "xeq1"} & set(devices)
    assert cut.ports == ("CLK", "CLKB", "SO", "PCB", "VDD", "VSS", "sd", "sn")

    cut = store_cut(STORE.read_text(), ERR_CAPTURE.sections, driven=ERR_CAPTURE.driven)
    assert "f" in cut.ports and "xeq1" in cut.text and "xfna" not in cut.text


def test_cut_follows_a_change_of_the_store():
    text = STORE.read_text().replace("xfna fa fb fxa VSS sg13_lv_nmos w=0.8u", "xfna fa fb fxa VSS sg13_lv_nmos w=1.6u")
    assert "w=1.6u" in store_cut(text, RECORD.sections, RECORD.drivers, RECORD.driven).text


def test_cut_that_leaves_a_gate_floating_fails():
    with pytest.raises(ValueError, match="floating"):
        store_cut(STORE.read_text(), ("TIMING RECORD",))  # md, mn and fclk lose their drivers
    with pytest.raises(ValueError, match="no section"):
        store_cut(STORE.read_text(), ("TIMING RECORDS",))
    with pytest.raises(ValueError):
        store_cut("* no store here\n", ("TIMING RECORD",))
