from pathlib import Path

import numpy as np
import pytest

from nowmask.detect import estimate_period
from nowmask.spice import core, probes, read_wrdata

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name, flat", [("wrdata_store.txt", False), ("wrdata_store_extracted.txt", True)])
def test_wrdata_reads_time_in_ns_and_names_signals(name, flat):
    waves = read_wrdata(CASES / name, probes(flat))
    assert np.allclose(waves.time, [0.0, 1.0, 2.0])
    assert waves.at("so", 1.5) == pytest.approx(0.6)
    assert waves.at("rbl", 2.0) == pytest.approx(0.2)
    assert waves.at("md", 0.0) == pytest.approx(1.2)
    assert waves.at("f", 1.5) == pytest.approx(0.6)
    assert waves.at("f", 1.0) == pytest.approx(0.0)


# wrdata_ok.txt predates the F probe, so it now stands for a run without one
@pytest.mark.parametrize("name", ["wrdata_unknown_column.txt", "wrdata_garbled.txt", "missing.txt", "wrdata_ok.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(CASES / name, probes(flat=False))


def test_schematic_names_do_not_pass_for_the_extracted_core():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_store.txt", probes(flat=True))


def test_extracted_core_nets_are_flat():
    assert core("xstore.md") == "xdut.xcol.xstore_md"
    assert core("xcell0.q", flat=False) == "xdut.xcol.xcell0.q"


@pytest.mark.parametrize("times", [[0.8, 1.9], [1.9, 0.8]])
def test_estimate_takes_the_slowest_read(times):
    assert estimate_period(times) == pytest.approx(2 * 1.9)


def test_estimate_without_reads_fails():
    with pytest.raises(RuntimeError):
        estimate_period([])


def test_bench_times_add_runs_per_bench():
    from nowmask.cputime import bench_times
    untimed = []
    assert bench_times(CASES / "cputime" / "spec", untimed) == [("detect", 1, 100.0), ("flow", 1, 200.0),
                                                                 ("pattern", 2, 19.75)]
    assert untimed == []


def test_bench_time_missing_is_listed_and_fails(capsys):
    from nowmask.cputime import bench_times, main
    untimed = []
    bench_times(CASES / "cputime_missing" / "spec", untimed)
    assert len(untimed) == 1
    assert main([str(CASES / "cputime_missing")]) == 1
    assert "budget is not measured" in capsys.readouterr().out


def test_run_times_add_each_faults_reruns():
    from nowmask.cputime import run_times
    assert run_times(CASES / "cputime", []) == [("detect", 1, 100.0), ("flow", 1, 200.0), ("pattern", 2, 19.75),
                                           ("fault precharge_width", 2, 6.5)]


def test_run_times_of_a_folder_without_runs_fail(tmp_path):
    from nowmask.cputime import run_times
    with pytest.raises(FileNotFoundError):
        run_times(tmp_path, [])


def test_budget_counts_every_folder(capsys):
    from nowmask.cputime import main
    assert main([str(CASES / "cputime"), "--budget"]) == 0
    out = capsys.readouterr().out
    assert "simulation in all: 126.2 CPU s, 2.1 of the 120 CPU-minutes" in out
    assert "not simulation: 200.0 CPU s" in out
    assert main([str(CASES / "cputime"), str(CASES / "cputime_over")]) == 0
    assert main([str(CASES / "cputime_over"), "--budget"]) == 1
    assert main([str(CASES / "cputime"), str(CASES / "cputime_over"), "--budget"]) == 1
    assert "over the budget" in capsys.readouterr().out


def test_sweep_lines_of_a_detect_log():
    from nowmask.plots import sweep
    assert sweep(CASES / "detect_log.txt") == [(0.6, 3, 0, 3, 0), (1.0, 0, 0, 0, 0), (2.0, 0, 0, 0, 1)]


def test_detect_log_without_sweep_fails():
    from nowmask.plots import sweep
    with pytest.raises(ValueError):
        sweep(CASES / "wrdata_ok.txt")
