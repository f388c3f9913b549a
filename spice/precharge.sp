.subckt precharge RBL PCB SO VDD
xpch  RBL PCB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p pd=4.68u ; over 2x one stack at 0.1 VDD, fs
xkeep RBL SO  VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p pd=0.98u ; holds leakage, loses to a stack
.ends precharge
