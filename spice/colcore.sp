.subckt colcore RBL RWL0 RWL1 WWL0 WWL1 WBL WBLB CLK CLKB SO DOUT ERR VDD VSS

* TWO BITCELLS NEAREST THE PERIPHERY
xcell0 WWL0 WBL WBLB RWL0 RBL VDD VSS cell8t
xcell1 WWL1 WBL WBLB RWL1 RBL VDD VSS cell8t

* PRECHARGE, SENSE, STORE
xpre RBL pcb SO VDD precharge
xsense RBL hold SO VDD VSS sense
xstore CLK CLKB SO pcb hold DOUT ERR VDD VSS store

.ends colcore
