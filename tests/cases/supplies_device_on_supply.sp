.subckt top CLK IN OUT VDD VSS
xin IN in_buf VDD VSS buf
cdecap VDD VSS 10f
.ends top
