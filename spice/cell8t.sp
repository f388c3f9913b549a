.subckt cell8t WWL WBL WBLB RWL RBL VDD VSS

* STORAGE LOOP
xpu_q  q  qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, weak for the write
xpd_q  q  qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum
xpu_qb qb q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as q side
xpd_qb qb q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as q side

* WRITE PORT
xwa_q  WBL  WWL q  VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; beats the pull-up at sf
xwa_qb WBLB WWL qb VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; as q side

* READ STACK
* The driver is lengthened, not the access device, because longer nMOS leak more in this kit.
* The stack then stays under the fight current at tt and the access device keeps RWL light.
xra RBL RWL rs VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.057p pd=0.98u ps=1.06u ; minimum, low leakage
xrd rs  qb VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; sets the read current
.ends cell8t
