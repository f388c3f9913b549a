from nowmask.spice import drawn_core

EXTRACTED = """.subckt colcore RBL RWL0 CLK SO VDD VSS
xstore_xtail xstore_st CLKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends
"""
SCHEMATIC = """.subckt colcore RBL RWL0 CLK SO VDD VSS
xpre RBL pcb SO VDD precharge
xstore CLK CLKB SO pcb hold DOUT ERR VDD VSS store
.ends colcore
.subckt store CLK CLKB SO PCB HOLD DOUT ERR VDD VSS
.ends store
"""


def test_drawn_core_tells_extraction_from_schematic(tmp_path):
    cases = {"extracted.spice": (EXTRACTED, True), "schematic.spice": (SCHEMATIC, False),
             "none.spice": (".subckt decoder A Y\n.ends\n", False)}
    for name, (text, expected) in cases.items():
        path = tmp_path / name
        path.write_text(text)
        assert drawn_core(path) is expected, name


def test_drawn_core_needs_its_netlist(tmp_path):
    import pytest
    with pytest.raises(FileNotFoundError):
        drawn_core(tmp_path / "missing.spice")
