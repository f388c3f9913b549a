import re
from pathlib import Path

import pytest

from nowmask import idle
from nowmask.program import idle as idle_cycle, read
from nowmask.spice import (DETECTION, SLOW_START, Start, drivers, initial_conditions, merging, top_instance)

SPICE = Path(__file__).resolve().parent.parent / "spice"
NETLIST = "\n".join((SPICE / name).read_text() for name in ("cell8t.sp", "decoder.sp"))
ARRAY = (SPICE / "array.sp").read_text()
TOP = (SPICE / "nowmask.sp").read_text()
PLAIN = "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n"
MISMATCH = "* tt\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"


def block(text, name):
    return re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, re.S | re.M)[0]


def multipliers(text):
    return [int(found) for found in re.findall(r"\bm=(\d+)", text)]


# PROGRAMS
def test_detection_programs_are_alike():
    cycles = [idle_cycle(5.0), read(5.0, 0), read(5.0, 15), read(5.0, 0)]
    assert idle.alike(cycles, DETECTION.bits())
    assert idle.alike(cycles, SLOW_START.bits())


def test_a_read_or_a_partial_write_of_an_idle_row_is_not_alike():
    stored = DETECTION.bits()
    assert not idle.alike([idle_cycle(5.0), read(5.0, 7)], stored)
    assert not idle.alike([idle_cycle(10.0, write=(7, 1))], stored)
    assert not idle.alike([idle_cycle(10.0, write=(tuple(range(2, 14)), 1))], stored)
    assert idle.alike([idle_cycle(10.0, write=(tuple(range(15)), 1)), idle_cycle(10.0, write=(15, 0))], stored)


def test_unequal_idle_bits_are_not_alike():
    stored = {**DETECTION.bits(), 9: 1}
    assert not idle.alike([idle_cycle(5.0), read(5.0, 15)], stored)


def test_merging_follows_the_program_and_the_header(tmp_path):
    plain, mismatch = tmp_path / "plain.spice", tmp_path / "mismatch.spice"
    plain.write_text(PLAIN)
    mismatch.write_text(MISMATCH)
    cycles = [idle_cycle(5.0), read(5.0, 15)]
    assert merging(cycles, DETECTION, plain) == "cells"
    assert merging(cycles, DETECTION, mismatch) == "stacks"
    assert merging([idle_cycle(5.0), read(5.0, 3)], DETECTION, plain) is None


# NETLIST
def test_idle_decoder_rows_share_one_tail():
    text = idle.port(NETLIST, ARRAY, TOP)
    decoder = block(text, "decoder_idle")
    assert len(re.findall(r"^xfront(\d+) .* decoder_row_front$", decoder, re.M)) == 13
    assert re.findall(r"^(xrow\d+) .* decoder_row$", decoder, re.M) == ["xrow0", "xrow1", "xrow15"]
    assert re.findall(r"^xrow2 CLK CLKB RWL2 VDD VSS decoder_row_idle$", decoder, re.M)
    tail = block(text, "decoder_row_idle")
    assert "PRE_" not in tail and "decb" not in tail
    assert multipliers(tail) == [13] * 20


def test_every_predecoded_line_keeps_four_nand_inputs():
    decoder = block(idle.port(NETLIST, ARRAY, TOP), "decoder_idle")
    rows = re.findall(r"^x(?:row|front)\d+ (?:CLK CLKB )?(pre_low\d) (pre_high\d)", decoder, re.M)
    for line in [f"pre_low{index}" for index in range(4)] + [f"pre_high{index}" for index in range(4)]:
        assert sum(line in pair for pair in rows) == 4


def test_idle_far_cells_merge_with_their_loads():
    array = block(idle.port(NETLIST, ARRAY, TOP), "array_idle")
    assert re.findall(r"^xcell\d+", array, re.M) == ["xcell2", "xcell15"]
    assert "xcell2 WWL2 WBL WBLB RWL2 RBL VDD VSS cell8t_idle" in array
    assert re.search(r"^xload2 .* m=195\b", array, re.M) and re.search(r"^cwire2 RWL2 VSS 11f m=13$", array, re.M)
    assert not re.search(r"^[a-z]+(3|4|5|6|7|8|9|10|11|12|13|14) ", array, re.M)
    assert multipliers(block(idle.port(NETLIST, ARRAY, TOP), "cell8t_idle")) == [13] * 8


def test_top_ties_the_idle_wordlines():
    top = block(idle.port(NETLIST, ARRAY, TOP), "nowmask_idle")
    decoder = next(line for line in top.split("\n") if line.endswith("decoder_idle"))
    assert decoder.split()[8:24] == ["rwl0", "rwl1"] + ["rwl2"] * 13 + ["rwl15"]
    assert re.search(r"^xarr .* array_idle$", top, re.M)


def test_stacks_keep_a_read_stack_for_each_row():
    text = idle.port(NETLIST, ARRAY, TOP, stacks=True)
    cell = block(text, "cell8t_stacks")
    assert "cell8t_idle" not in text and "xcell2 WWL2 WBL WBLB RWL2 RBL VDD VSS cell8t_stacks" in text
    assert multipliers(cell) == [13] * 6
    assert len(re.findall(r"^xra_\d+ RBL RWL rs_(\d+) VSS", cell, re.M)) == 13
    assert len(set(re.findall(r"^xrd_\d+ rs_(\d+) qb VSS VSS", cell, re.M))) == 13


def test_stacks_need_a_read_stack_on_one_storage_node():
    joined = NETLIST.replace("xrd rs  qb VSS VSS", "xrd rs  q VSS VSS").replace("xra RBL RWL rs VSS", "xra RBL RWL qb VSS")
    with pytest.raises(ValueError, match="read stack"):
        idle.port(joined, ARRAY, TOP, stacks=True)


def test_rows_wired_apart_fail():
    broken = NETLIST.replace("xrow7 CLK CLKB", "xrow7 CLKX CLKB")
    with pytest.raises(ValueError, match="do not share"):
        idle.port(broken, ARRAY, TOP)
    uneven = ARRAY.replace("cwire7 RWL7 VSS 11f", "cwire7 RWL7 VSS 12f")
    with pytest.raises(ValueError, match="not drawn alike"):
        idle.port(NETLIST, uneven, TOP)


def test_missing_block_fails():
    with pytest.raises(ValueError, match="no subcircuit decoder_row"):
        idle.port(NETLIST.replace("decoder_row", "row_of_decoder"), ARRAY, TOP)


# DECK
def test_states_of_merged_rows():
    merged = initial_conditions(DETECTION.bits(), 1.2, merged="cells")
    full = initial_conditions(DETECTION.bits(), 1.2)
    assert "xcell2.q" in merged and "xrow2.hold" in merged
    assert "xcell3.q" not in merged and "xrow3." not in merged and "xcell15.q" in merged
    assert "xcell3.q" in full and "xrow3.hold" in full


def test_write_buffers_drive_the_merged_cell_side_by_side():
    lines = drivers(writes=True, merged="cells").split("\n")
    assert "Xbwwl9 wwl2 wwl9_src vdd 0 sg13g2_buf_1" in lines
    assert "Xbwwl15 wwl15 wwl15_src vdd 0 sg13g2_buf_1" in lines
    assert "Xbwwl9 wwl9 wwl9_src vdd 0 sg13g2_buf_1" in drivers(writes=True).split("\n")
    assert top_instance(True, cell="nowmask_idle", merged="cells").split()[7:23] == \
        ["wwl0", "wwl1"] + ["wwl2"] * 13 + ["wwl15"]


def test_controller_rows_decide_the_co_simulation_port():
    from nowmask.cosim import controller_rows, idle_rows_alike
    text = (Path(__file__).resolve().parent.parent / "benches/cosim/cosim_top.sv").read_text()
    assert set(controller_rows(text)) == {0, 15}
    assert idle_rows_alike(text)
    assert not idle_rows_alike(text.replace("4'd15, 4'd0, 4'd0};", "4'd9, 4'd0, 4'd0};"))
    assert not idle_rows_alike(text.replace(".core_write(1'b0)", ".core_write(write)"))
    with pytest.raises(ValueError, match="rows read"):
        controller_rows(text.replace("4'd15, 4'd0, 4'd0};", "ROW_B, 4'd0, 4'd0};"))
