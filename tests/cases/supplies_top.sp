.subckt inner IN OUT VDD VSS
xa IN mid VDD VSS inv
xb mid OUT vdd VSS inv
.ends inner

.subckt top CLK IN OUT VDD VSS

* INPUT STAGE
xin IN in_buf VDD VSS buf w=1u
cwire in_buf VSS 2f

* CORE AND CLOCK
xcore in_buf OUT VDD VSS inner
xclk CLK VSS
+ VDD clkdrv ; supply on a continuation line

.ends top
