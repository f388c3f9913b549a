.subckt sense RBL PCB SO VDD VSS
xup   SO  RBL VDD VDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; wide and long for a low threshold, trip skewed high
xdown SO  RBL hold VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.057p pd=0.98u ps=1.06u ; minimum, trip skewed high
xhold hold PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; opens the pull-down during precharge
.ends sense
