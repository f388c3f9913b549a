from pathlib import Path

import pytest

from nowmask.supplies import own_supplies, subcircuit

CASES = Path(__file__).parent / "cases"


def test_every_instance_gets_its_own_supply():
    text, paths = own_supplies((CASES / "supplies_top.sp").read_text(), "top", "top_split")
    assert text == (CASES / "supplies_top_split.sp").read_text()
    assert paths == [("xin",), ("xcore",), ("xclk",)]


def test_inner_supplies_come_up_after_their_instance():
    source = (CASES / "supplies_top.sp").read_text()
    inner_text, inner_paths = own_supplies(source, "inner", "inner_split")
    assert inner_paths == [("xa",), ("xb",)]
    assert "xb mid OUT VDD_xb VSS inv" in inner_text
    assert inner_text.split("\n")[0] == ".subckt inner_split IN OUT VDD VSS VDD_xa VDD_xb"

    text, paths = own_supplies(source, "top", "top_nested", inner={"inner": ("inner_split", inner_paths)})
    assert text == (CASES / "supplies_top_nested.sp").read_text()
    assert paths == [("xin",), ("xcore",), ("xcore", "xa"), ("xcore", "xb"), ("xclk",)]


def test_the_top_split_keeps_the_wiring_of_spice_nowmask():
    source = (Path(__file__).parent.parent / "spice/nowmask.sp").read_text()
    text, paths = own_supplies(source, "nowmask", "nowmask_supplies")
    assert paths == [("xclk",), ("xdec",), ("xcol",), ("xarr",)]
    before, after = subcircuit(source, "nowmask"), text.rstrip("\n").split("\n")
    assert after[0] == before[0].replace("nowmask", "nowmask_supplies") + " VDD_xclk VDD_xdec VDD_xcol VDD_xarr"
    for old, new in zip(before[1:-1], after[1:-1]):
        if old.startswith("x"):
            instance = old.split()[0]
            assert new.split() == [f"VDD_{instance}" if token == "VDD" else token for token in old.split()]
        else:
            assert new == old


@pytest.mark.parametrize("name, problem", [("supplies_no_ends.sp", "no .ends"),
                                           ("supplies_no_supply.sp", "xcore in top has no VDD"),
                                           ("supplies_device_on_supply.sp", "cdecap in top is on VDD")])
def test_garbled_subcircuit_fails(name, problem):
    with pytest.raises(ValueError, match=problem):
        own_supplies((CASES / name).read_text(), "top", "top_split")


def test_missing_subcircuit_or_supply_fails():
    source = (CASES / "supplies_top.sp").read_text()
    with pytest.raises(ValueError):
        own_supplies(source, "nokit", "nokit_split")
    with pytest.raises(ValueError):
        own_supplies(source, "top", "top_split", supply="VPWR")
