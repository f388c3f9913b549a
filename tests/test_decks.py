import re

import pytest

from nowmask import decks

TOP = ["clkbuf", "decoder", "colcore", "array"]
CORE = ["cells", "precharge", "sense", "store"]


def echoed(deck):
    return re.findall(r'^echo "(\w+) = \$&(\w+)"$', deck, re.M)


def evaluate(deck, charges, volts):
    """The deck's let lines, worked out from known charges of its supplies."""
    values = dict(charges)
    for name, expression in re.findall(r"^let (\w+) = (.+)$", deck, re.M):
        values[name] = eval(expression.replace("v(vdd_port)[0]", repr(volts)), {}, values)
    return values


@pytest.mark.parametrize("make, total, blocks", [(decks.power, "read_power_mw", TOP),
                                                 (decks.power_blocks, "read_power_schematic_mw", TOP + CORE)])
def test_figure_lines_name_every_block(make, total, blocks):
    names = [name for name, vector in echoed(make())]
    assert sorted(names) == sorted([total] + [f"{block}_{kind}" for block in blocks for kind in ("pj", "share")])


def test_power_deck_splits_the_top_and_keeps_its_window():
    deck = decks.power()
    assert re.search(r"^Xdut .* vdd_port 0 vdd_xclk vdd_xdec vdd_xcol vdd_xarr nowmask_supplies$", deck, re.M)
    assert ".include ../spice/colcore.sp" in deck and ".include ../spice/nowmask.sp" not in deck
    assert " v(xdut.xcol.xstore_md)={vdd}" in deck
    windows = set(re.findall(r"^meas tran q_\w+ integ i\(\w+\) from=([\d.]+)n to=([\d.]+)n$", deck, re.M))
    assert windows == {("51.0000", "91.0000")}
    assert len(re.findall(r"^meas tran q_", deck, re.M)) == 5


def test_power_figures_from_known_charges():
    # four cycles at 1.2 V: 1 pC is 0.3 pJ a cycle, and the port's own pin counts in the total only
    charges = {"q_port": -0.1e-12, "q_xclk": -1e-12, "q_xdec": -0.5e-12, "q_xcol": -2e-12, "q_xarr": -1e-15}
    values = evaluate(decks.power(), charges, 1.2)
    assert values["clkbuf_pj"] == pytest.approx(0.3)
    assert values["decoder_pj"] == pytest.approx(0.15)
    assert values["colcore_pj"] == pytest.approx(0.6)
    assert values["array_pj"] == pytest.approx(0.0003)
    assert values["read_power_mw"] == pytest.approx(0.10803)
    assert values["colcore_share"] == pytest.approx(0.6 / 1.0803)
    assert values["clkbuf_share"] == pytest.approx(0.3 / 1.0803)


def test_schematic_split_counts_colcore_blocks_in_colcore():
    deck = decks.power_blocks()
    assert ".include ../spice/colcore.sp" not in deck and ".include ../spice/nowmask.sp" not in deck
    assert re.search(r"^xcol .* VDD_xcol VSS VDD_xcol_xcell0 VDD_xcol_xcell1 VDD_xcol_xpre VDD_xcol_xsense "
                     r"VDD_xcol_xstore colcore_blocks$", deck, re.M)
    assert " v(xdut.xcol.xstore.md)={vdd}" in deck
    charges = {"q_port": 0, "q_xclk": -1e-12, "q_xdec": -0.5e-12, "q_xcol": 0, "q_xcol_xcell0": -0.1e-12,
               "q_xcol_xcell1": -0.3e-12, "q_xcol_xpre": -0.4e-12, "q_xcol_xsense": -0.2e-12,
               "q_xcol_xstore": -1.2e-12, "q_xarr": 0}
    values = evaluate(deck, charges, 1.2)
    assert values["cells_pj"] == pytest.approx(0.12)
    assert values["store_pj"] == pytest.approx(0.36)
    assert values["sense_pj"] == pytest.approx(0.06)
    assert values["colcore_pj"] == pytest.approx(0.66)
    assert values["read_power_schematic_mw"] == pytest.approx(0.111)
    assert values["store_share"] == pytest.approx(0.36 / 1.11)


def test_an_instance_without_a_block_fails():
    with pytest.raises(ValueError):
        decks.block_groups([("xclk",), ("xspare",)])
    with pytest.raises(ValueError):
        decks.block_groups([("xcol", "xspare")])
