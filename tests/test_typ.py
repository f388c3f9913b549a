from pathlib import Path

import pytest

from nowmask.decks import pattern_program
from nowmask.typ import Read, main, reads, render, supply

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def test_clean_run_reads_every_word_right():
    table = reads(CASES / "typ_log_ok.txt", VDD)
    assert len(table) == 32
    assert [read.word for read in table] == list(range(16)) * 2
    assert [read.written for read in table[:4]] == [0, 1, 0, 1]  # checkerboard first
    assert [read.written for read in table[16:20]] == [1, 0, 1, 0]  # then its inverse
    assert [read.value for read in table] == [read.written for read in table]
    assert not any(read.wrong or read.flagged for read in table)
    assert table[1].dout == pytest.approx(1.2) and table[0].dout == pytest.approx(8.166237e-08)
    assert render(table, VDD, "tt_1p20V_27C").split("\n")[-1] == "32 reads, 0 wrong, 0 with ERR high"


def test_wrong_read_and_flag_found():
    table = reads(CASES / "typ_log_wrong.txt", VDD)
    wrong = [read for read in table if read.wrong]
    assert [(read.cycle, read.word, read.written, read.value) for read in wrong] == [(25, 5, 0, 1)]
    assert [read.cycle for read in table if read.flagged] == [25]
    marginal = next(read for read in table if read.cycle == 26)
    assert (marginal.written, marginal.value, marginal.wrong) == (1, 1, False)  # 0.62 V against 0.6 V
    lines = render(table, VDD, "tt_1p20V_27C").split("\n")
    assert lines[-1] == "32 reads, 1 wrong, 1 with ERR high"
    assert lines[2 + 21].split()[-1] == "wrong"


def test_judged_against_half_the_supply():
    assert Read(16, 0, 1, 0.65, 0.0, 0.6).value == 1
    assert Read(16, 0, 1, 0.55, 0.0, 0.6).wrong
    assert Read(16, 0, 0, 0.55, 0.0, 0.6).value == 0
    assert Read(16, 0, 0, 0.65, 0.0, 0.6).wrong


def test_written_values_follow_the_deck_generator():
    cycles, expected, start = pattern_program()
    table = reads(CASES / "typ_log_ok.txt", VDD)
    assert {read.cycle: read.written for read in table} == expected
    assert all(start[cycles[read.cycle].row] != read.written for read in table[:16])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="dout_c7 is not a number"):
        reads(CASES / "typ_log_garbled.txt", VDD)


def test_missing_read_fails():
    with pytest.raises(ValueError, match="no err_c27"):
        reads(CASES / "typ_log_missing_read.txt", VDD)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reads(tmp_path / "run.log", VDD)
    with pytest.raises(SystemExit, match="no pattern log"):
        main(tmp_path)


def test_count_against_the_deck(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "typ_log_ok.txt").read_text().replace("bit_errors = 0", "bit_errors = 1"))
    with pytest.raises(ValueError, match="bit_errors"):
        reads(log, VDD)
    log.write_text((CASES / "typ_log_ok.txt").read_text().replace("bit_errors = 0\n", ""))
    with pytest.raises(ValueError, match="did not finish"):
        reads(log, VDD)


def test_unknown_read_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "typ_log_ok.txt").read_text() + "dout_c40 = 1.2\n")
    with pytest.raises(ValueError, match="dout_c40"):
        reads(log, VDD)


def test_supply_from_the_deck(tmp_path):
    assert supply(CASES / "typ_run.sp") == 1.2
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n")
    with pytest.raises(ValueError, match="no .param vdd"):
        supply(deck)


def test_main_prints_the_table_and_fails_on_a_wrong_read(tmp_path, capsys):
    (tmp_path / "run.sp").write_text((CASES / "typ_run.sp").read_text())
    (tmp_path / "run.log").write_text((CASES / "typ_log_ok.txt").read_text())
    main(tmp_path)
    assert capsys.readouterr().out.rstrip().split("\n")[-1] == "32 reads, 0 wrong, 0 with ERR high"
    (tmp_path / "run.log").write_text((CASES / "typ_log_wrong.txt").read_text())
    with pytest.raises(SystemExit) as failed:
        main(tmp_path)
    assert failed.value.code == 1
