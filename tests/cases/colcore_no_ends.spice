.subckt colcore RBL RWL0 RWL1 WWL0 WWL1 WBL WBLB CLK CLKB SO DOUT ERR VDD VSS
xstore CLK CLKB SO pcb hold DOUT ERR VDD VSS store
