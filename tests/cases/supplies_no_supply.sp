.subckt top CLK IN OUT VDD VSS
xin IN in_buf VDD VSS buf
xcore in_buf OUT VSS inner
.ends top
