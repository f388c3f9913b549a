.subckt clkbuf CLKIN CLK CLKB VDD VSS

* TRUE PHASE
xp1 clkn CLKIN VDD VDD sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u  ; fan-out 2.9 into the CLK driver
xn1 clkn CLKIN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u  ; fan-out 2.9 into the CLK driver
xp2 CLK clkn VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; 16 row selects, 16 latches and the store, CLK to RWL budget
xn2 CLK clkn VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u    ; closes the latches early at the falling edge

* COMPLEMENT PHASE
* CLKB is taken one stage from CLKIN, so it leads CLK. The hold latches shut their pull-up side
* first at the falling edge and release the old row early at the rising edge.
xp3 CLKB CLKIN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; 16 latches and the store
xn3 CLKB CLKIN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; 16 latches and the store

.ends clkbuf
