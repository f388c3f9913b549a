.subckt colcore RBL RWL0 RWL1 WWL0 WWL1 WBL WBLB CLK SO DOUT ERR VDD VSS

* TWO BITCELLS NEAREST THE PERIPHERY
xcell0 WWL0 WBL WBLB RWL0 RBL VDD VSS cell8t
xcell1 WWL1 WBL WBLB RWL1 RBL VDD VSS cell8t

* PRECHARGE, SENSE, STORE
xpre RBL pcb SO VDD precharge
xsense RBL pcb SO VDD VSS sense
xstore CLK SO pcb DOUT ERR VDD VSS store

.ends colcore
