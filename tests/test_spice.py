from pathlib import Path

import pytest

from nowmask.spice import drawn_core, probes

CASES = Path(__file__).parent / "cases"


def test_extracted_core_is_probed_flat():
    assert drawn_core(CASES / "colcore_extracted.spice")
    assert probes(True)["md"] == "v(xdut.xcol.xstore_md)"


def test_schematic_core_keeps_its_hierarchy():
    assert not drawn_core(CASES / "colcore_schematic.spice")
    assert probes(False)["md"] == "v(xdut.xcol.xstore.md)"


def test_netlist_without_colcore_is_not_drawn():
    assert not drawn_core(CASES / "supplies_top.sp")


def test_colcore_without_its_end_fails():
    with pytest.raises(ValueError):
        drawn_core(CASES / "colcore_no_ends.spice")
