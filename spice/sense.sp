.subckt sense RBL PCB SO VDD VSS
xup   SO  RBL VDD VDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; wide and long for a low threshold, trip skewed high
xdown SO  RBL hold VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pulls SO down within a short high half after precharge at ss
xhold hold PCB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; opens the pull-down during precharge, wide so it adds little in series
.ends sense
