.subckt colcore RBL RWL0 RWL1 WWL0 WWL1 WBL WBLB CLK CLKB SO DOUT ERR VDD VSS
X0 xstore_md xstore_sd VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u
X1 xstore_md xstore_sd VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u
C0 RBL VSS 1.2f
.ends
