from pathlib import Path

import pytest

from nowmask.datasheet import detect_sweep, figures, limit_text, results_table, values

CASES = Path(__file__).parent / "cases"


def test_values_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "datasheet_values.csv").read_text())
    table = values(tmp_path)
    assert table[("read_access", "ss_0p90V_m40C")] == (2.593, "layout")
    assert table[("decoder_clk_to_rwl", "ss_0p90V_m40C")] == (0.619, "schematic")


def test_values_missing_columns_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "datasheet_values_short.csv").read_text())
    with pytest.raises(ValueError, match="columns"):
        values(tmp_path)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        values(tmp_path)


def test_detect_sweep_sorted_by_period():
    points = detect_sweep(CASES / "datasheet_detect.txt")
    assert points[0] == (1.1032, 13, 4, 2, 0)
    assert points[-1] == (3.6774, 11, 0, 0, 1)
    assert [p[0] for p in points] == sorted(p[0] for p in points)


def test_detect_sweep_without_lines_fails(tmp_path):
    log = tmp_path / "detect.log"
    log.write_text("fault-free period 1.8 ns\n")
    with pytest.raises(ValueError, match="no sweep"):
        detect_sweep(log)


def test_figures_skip_other_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tff_ns = 1.8387\nSIGNOFF_CORNER tt_1p20V_27C\naccess_ns = -2.5e-1\nnote = high\n")
    assert figures(log) == {"tff_ns": 1.8387, "access_ns": -0.25}


def test_limit_text():
    assert limit_text({"max": 4, "unit": "ns"}) == "at most 4 ns"
    assert limit_text({"min": 0.9, "unit": "VDD"}) == "at least 0.9 VDD"


def test_results_table_marks_missing_and_source():
    specs = [{"name": "read_access", "figure": "access.read_access_ns", "max": 4, "unit": "ns"},
             {"name": "model_agreement", "figure": "model.access_error_pct", "max": 10, "unit": "%"}]
    table = {("read_access", "ss_0p90V_m40C"): (2.593, "layout")}
    text = results_table(specs, table, {"read_access": "pass"})
    assert "| read_access | at most 4 ns |  | 2.593 |" in text and "| extracted | met |" in text
    assert "| model_agreement | at most 10 % | not run |" in text and "| model | not run |" in text


def test_rows_at_two_temperatures_share_a_cell():
    specs = [{"name": "read_access", "figure": "access.read_access_ns", "max": 4, "unit": "ns"}]
    table = {("read_access", "ss_0p90V_m40C temp=-40"): (2.427, "schematic"),
             ("read_access", "ss_0p90V_m40C temp=125"): (2.152, "schematic")}
    assert "| 2.427 / 2.152 |" in results_table(specs, table, {"read_access": "pass"})


def test_source_of_an_unknown_bench_fails():
    from nowmask.datasheet import source_of
    assert source_of("decoder.clk_to_rwl_ns") == "schematic" and source_of("detect.missed_detections") == "extracted"
    assert source_of("cosim.wrong_reads") == "extracted, with the RTL"
    assert source_of("power.read_power_mw") == "extracted"
    assert source_of("mtbf.tau_f_ns") == "schematic"
    assert source_of("power_blocks.read_power_schematic_mw") == "schematic"
    with pytest.raises(ValueError):
        source_of("nobench.figure")


def test_samples_collapse_and_stretch_rows_are_judged_here():
    specs = [{"name": "mc", "figure": "detect_mc.missed_detections", "max": 0, "unit": "reads"},
             {"name": "leak", "figure": "leakage.array_leakage_ua", "max": 10, "unit": "uA", "stretch": True},
             {"name": "leak2", "figure": "leakage.array_leakage_ua", "max": 1, "unit": "uA", "stretch": True}]
    table = {("mc", f"ss_0p90V_m40C sample {k}"): (float(k % 3), "schematic") for k in range(1, 5)}
    table[("leak", "ff_1p32V_125C")] = (2.36, "schematic")
    table[("leak2", "ff_1p32V_125C")] = (2.36, "schematic")
    text = results_table(specs, table, {"mc": "fail"})
    assert "| 0 to 2 (4 samples) |" in text and "| schematic | met (stretch) |" in text
    assert "| leak2 |" in text and "| schematic | missed (stretch) |" in text


def _mtbf_log(folder, corner, text):
    path = folder / "spec" / "mtbf" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


MTBF_LOG = """tau_f_ns = 0.0755
window_f_ps = 2.1e+05
tau_err_ns = 0.115
window_err_ps = 5366.7
tau_dout_ns = 0.102
window_dout_ps = 7302.7
tau_register_ns = 3.725
window_register_ps = 4.6169
mtbf_years = 1.7e-07
period_ns = 4.1
"""


def test_metastability_table(tmp_path):
    from nowmask.datasheet import metastability
    _mtbf_log(tmp_path, "ss_0p90V_m40C", MTBF_LOG)
    _mtbf_log(tmp_path, "sf_0p90V_m40C", MTBF_LOG.replace("tau_f_ns = 0.0755", "tau_f_ns = 0.0612"))
    table, mtbf = metastability(tmp_path)
    lines = table.split("\n")
    assert lines[2].startswith("| F's latch | 76 | 2.1e+05 | 61 | 2.1e+05 |")
    assert "| ERR capture | 115 |" in table
    assert "1.7e-07 years at ss_0p90V_m40C (4.10 ns)" in mtbf


def test_metastability_missing_figure_fails(tmp_path):
    import pytest
    from nowmask.datasheet import metastability
    _mtbf_log(tmp_path, "ss_0p90V_m40C", MTBF_LOG)
    _mtbf_log(tmp_path, "sf_0p90V_m40C", MTBF_LOG.replace("mtbf_years = 1.7e-07\n", ""))
    with pytest.raises(ValueError):
        metastability(tmp_path)
    with pytest.raises(FileNotFoundError):
        metastability(tmp_path / "none")
