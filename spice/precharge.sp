.subckt precharge RBL PCB SO VDD
xpch  RBL PCB VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; RBL at 0.95 VDD against two held stacks, fs
xkeep RBL SO  VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds leakage, loses to a stack
.ends precharge
