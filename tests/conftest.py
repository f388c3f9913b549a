import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"


@pytest.fixture
def port_files(tmp_path):
    """A header without mismatch and a netlist with the port's schematic blocks, as a deck includes them."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n")
    netlist.write_text("\n".join((SPICE / name).read_text() for name in ("cell8t.sp", "decoder.sp")))
    return str(header), str(netlist)
