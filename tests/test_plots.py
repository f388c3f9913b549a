from pathlib import Path

import pytest

from nowmask.plots import main

CASES = Path(__file__).parent / "cases"


def test_plot_from_a_run_folder(tmp_path):
    log = tmp_path / "run" / "spec" / "detect" / "tt_1p20V_27C" / "detect.log"
    log.parent.mkdir(parents=True)
    log.write_text((CASES / "datasheet_detect.txt").read_text())
    main(tmp_path / "run", tmp_path / "sweep.png")
    assert (tmp_path / "sweep.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_detect_logs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no detect logs"):
        main(tmp_path, tmp_path / "sweep.png")
    assert not (tmp_path / "sweep.png").exists()
