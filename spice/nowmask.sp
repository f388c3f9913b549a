.subckt nowmask CLK RE A0 A1 A2 A3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL WBLB DOUT ERR VDD VSS

* LOCAL CLOCK BUFFER
xclk CLK clk_buf clkb_buf VDD VSS clkbuf

* DECODER AND WORDLINE DRIVERS
xdec clk_buf clkb_buf RE A0 A1 A2 A3 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 VDD VSS decoder

* COLUMN CORE AND FAR CELLS
xcol rbl rwl0 rwl1 WWL0 WWL1 WBL WBLB clk_buf clkb_buf so DOUT ERR VDD VSS colcore
xarr WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL WBLB rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rbl VDD VSS array

.ends nowmask
