.subckt clkbuf CLKIN CLK CLKB VDD VSS

* TRUE PHASE
xp1 clkn CLKIN VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; fan-out 3.5 into the CLK driver
xn1 clkn CLKIN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fan-out 3.5 into the CLK driver
xp2 CLK clkn VDD VDD sg13_lv_pmos w=5.5u l=0.13u ad=1.87p as=1.87p pd=11.68u ps=11.68u    ; 16 row selects, 16 latches and the store, CLK to RWL budget
xn2 CLK clkn VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u    ; closes the latches early at the falling edge

* COMPLEMENT PHASE
* CLKB is taken one stage from CLKIN, so it leads CLK. The hold latches shut their pull-up side
* first at the falling edge and release the old row early at the rising edge.
xp3 CLKB CLKIN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; 16 latches and the store
xn3 CLKB CLKIN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; 16 latches and the store

.ends clkbuf
