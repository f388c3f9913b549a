.subckt store CLK CLKB SO PCB HOLD DOUT ERR VDD VSS
xmdn md sd VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends store
.subckt colcore RBL RWL0 RWL1 WWL0 WWL1 WBL WBLB CLK CLKB SO DOUT ERR VDD VSS
xcell0 WWL0 WBL WBLB RWL0 RBL VDD VSS cell8t
xcell1 WWL1 WBL WBLB RWL1 RBL VDD VSS cell8t
xpre RBL pcb SO VDD precharge
xsense RBL hold SO VDD VSS sense
xstore CLK CLKB SO pcb hold DOUT ERR VDD VSS store
.ends colcore
