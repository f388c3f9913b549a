.subckt sense RBL HOLD SO VDD VSS
xup   SO  RBL VDD VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; wide and long for a low threshold, trip skewed high, fast SO edge into the output flops
xdown SO  RBL foot VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; pulls SO below 0.2 VDD within a short high half after precharge at ss
xhold foot HOLD VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=4.12u ps=4.12u ; opens the pull-down during precharge, wide so it adds little in series
.ends sense
