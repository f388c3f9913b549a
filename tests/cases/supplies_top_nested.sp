.subckt top_nested CLK IN OUT VDD VSS VDD_xin VDD_xcore VDD_xcore_xa VDD_xcore_xb VDD_xclk

* INPUT STAGE
xin IN in_buf VDD_xin VSS buf w=1u
cwire in_buf VSS 2f

* CORE AND CLOCK
xcore in_buf OUT VDD_xcore VSS VDD_xcore_xa VDD_xcore_xb inner_split
xclk CLK VSS VDD_xclk clkdrv ; supply on a continuation line

.ends top_nested
