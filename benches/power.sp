nowmask power bench (written by python3 -m nowmask.decks; edit the generator, not this file)
.include ../spice/array.sp
.include ../spice/colcore.sp

.subckt nowmask_supplies CLK RE A0 A1 A2 A3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL WBLB DOUT ERR VDD VSS VDD_xclk VDD_xdec VDD_xcol VDD_xarr

* LOCAL CLOCK BUFFER
xclk CLK clk_buf clkb_buf VDD_xclk VSS clkbuf

* DECODER AND WORDLINE DRIVERS
xdec clk_buf clkb_buf RE A0 A1 A2 A3 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 VDD_xdec VSS decoder

* COLUMN CORE AND FAR CELLS
xcol rbl rwl0 rwl1 WWL0 WWL1 WBL WBLB clk_buf clkb_buf so DOUT ERR VDD_xcol VSS colcore
xarr WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL WBLB rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rbl VDD_xarr VSS array

.ends nowmask_supplies


* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vport vdd_port 0 {vdd}
Vxclk vdd_xclk 0 {vdd}
Vxdec vdd_xdec 0 {vdd}
Vxcol vdd_xcol 0 {vdd}
Vxarr vdd_xarr 0 {vdd}
Vclk clk_src 0 PWL(0.0000n 0 1.0000n 0 1.0500n {vdd} 6.0000n {vdd} 6.0500n 0 11.0000n 0 11.0500n {vdd} 16.0000n {vdd} 16.0500n 0 21.0000n 0 21.0500n {vdd} 26.0000n {vdd} 26.0500n 0 31.0000n 0 31.0500n {vdd} 36.0000n {vdd} 36.0500n 0 41.0000n 0 41.0500n {vdd} 46.0000n {vdd} 46.0500n 0 51.0000n 0 51.0500n {vdd} 56.0000n {vdd} 56.0500n 0 61.0000n 0 61.0500n {vdd} 66.0000n {vdd} 66.0500n 0 71.0000n 0 71.0500n {vdd} 76.0000n {vdd} 76.0500n 0 81.0000n 0 81.0500n {vdd} 86.0000n {vdd} 86.0500n 0 91.0000n 0 91.0500n {vdd} 96.0000n {vdd} 96.0500n 0)
Vre re_src 0 PWL(0.0000n 0 6.1000n 0 6.1500n {vdd} 86.1000n {vdd} 86.1500n 0)
Va0 a0_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd} 26.1000n {vdd} 26.1500n 0 36.1000n 0 36.1500n {vdd} 46.1000n {vdd} 46.1500n 0 56.1000n 0 56.1500n {vdd} 66.1000n {vdd} 66.1500n 0 76.1000n 0 76.1500n {vdd})
Va1 a1_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd} 26.1000n {vdd} 26.1500n 0 36.1000n 0 36.1500n {vdd} 46.1000n {vdd} 46.1500n 0 56.1000n 0 56.1500n {vdd} 66.1000n {vdd} 66.1500n 0 76.1000n 0 76.1500n {vdd})
Va2 a2_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd} 26.1000n {vdd} 26.1500n 0 36.1000n 0 36.1500n {vdd} 46.1000n {vdd} 46.1500n 0 56.1000n 0 56.1500n {vdd} 66.1000n {vdd} 66.1500n 0 76.1000n 0 76.1500n {vdd})
Va3 a3_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd} 26.1000n {vdd} 26.1500n 0 36.1000n 0 36.1500n {vdd} 46.1000n {vdd} 46.1500n 0 56.1000n 0 56.1500n {vdd} 66.1000n {vdd} 66.1500n 0 76.1000n 0 76.1500n {vdd})
Xbclk clk clk_src vdd 0 sg13g2_buf_4
Xbre re re_src vdd 0 sg13g2_buf_1
Xba0 a0 a0_src vdd 0 sg13g2_buf_1
Xba1 a1 a1_src vdd 0 sg13g2_buf_1
Xba2 a2 a2_src vdd 0 sg13g2_buf_1
Xba3 a3 a3_src vdd 0 sg13g2_buf_1
Vwrite_off wwl_src 0 0
Xbwwl wwl_off wwl_src vdd 0 sg13g2_buf_1
Vwrite_bl wbl_src 0 {vdd}
Xbwbl wbl wbl_src vdd 0 sg13g2_buf_1
Xbwblb wblb wbl_src vdd 0 sg13g2_buf_1
Xldout dout_load dout vdd 0 sg13g2_inv_1
Xlerr err_load err vdd 0 sg13g2_inv_1

* PORT
Xdut clk re a0 a1 a2 a3 wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wbl wblb dout err vdd_port 0 vdd_xclk vdd_xdec vdd_xcol vdd_xarr nowmask_supplies
.ic v(xdut.xcol.xcell0_q)={vdd} v(xdut.xcol.xcell0_qb)=0
.ic v(xdut.xdec.xrow0.hold)=0 v(xdut.xdec.xrow0.holdb)={vdd}
.ic v(xdut.xcol.xcell1_q)=0 v(xdut.xcol.xcell1_qb)={vdd}
.ic v(xdut.xdec.xrow1.hold)=0 v(xdut.xdec.xrow1.holdb)={vdd}
.ic v(xdut.xarr.xcell2.q)=0 v(xdut.xarr.xcell2.qb)={vdd}
.ic v(xdut.xdec.xrow2.hold)=0 v(xdut.xdec.xrow2.holdb)={vdd}
.ic v(xdut.xarr.xcell3.q)=0 v(xdut.xarr.xcell3.qb)={vdd}
.ic v(xdut.xdec.xrow3.hold)=0 v(xdut.xdec.xrow3.holdb)={vdd}
.ic v(xdut.xarr.xcell4.q)=0 v(xdut.xarr.xcell4.qb)={vdd}
.ic v(xdut.xdec.xrow4.hold)=0 v(xdut.xdec.xrow4.holdb)={vdd}
.ic v(xdut.xarr.xcell5.q)=0 v(xdut.xarr.xcell5.qb)={vdd}
.ic v(xdut.xdec.xrow5.hold)=0 v(xdut.xdec.xrow5.holdb)={vdd}
.ic v(xdut.xarr.xcell6.q)=0 v(xdut.xarr.xcell6.qb)={vdd}
.ic v(xdut.xdec.xrow6.hold)=0 v(xdut.xdec.xrow6.holdb)={vdd}
.ic v(xdut.xarr.xcell7.q)=0 v(xdut.xarr.xcell7.qb)={vdd}
.ic v(xdut.xdec.xrow7.hold)=0 v(xdut.xdec.xrow7.holdb)={vdd}
.ic v(xdut.xarr.xcell8.q)=0 v(xdut.xarr.xcell8.qb)={vdd}
.ic v(xdut.xdec.xrow8.hold)=0 v(xdut.xdec.xrow8.holdb)={vdd}
.ic v(xdut.xarr.xcell9.q)=0 v(xdut.xarr.xcell9.qb)={vdd}
.ic v(xdut.xdec.xrow9.hold)=0 v(xdut.xdec.xrow9.holdb)={vdd}
.ic v(xdut.xarr.xcell10.q)=0 v(xdut.xarr.xcell10.qb)={vdd}
.ic v(xdut.xdec.xrow10.hold)=0 v(xdut.xdec.xrow10.holdb)={vdd}
.ic v(xdut.xarr.xcell11.q)=0 v(xdut.xarr.xcell11.qb)={vdd}
.ic v(xdut.xdec.xrow11.hold)=0 v(xdut.xdec.xrow11.holdb)={vdd}
.ic v(xdut.xarr.xcell12.q)=0 v(xdut.xarr.xcell12.qb)={vdd}
.ic v(xdut.xdec.xrow12.hold)=0 v(xdut.xdec.xrow12.holdb)={vdd}
.ic v(xdut.xarr.xcell13.q)=0 v(xdut.xarr.xcell13.qb)={vdd}
.ic v(xdut.xdec.xrow13.hold)=0 v(xdut.xdec.xrow13.holdb)={vdd}
.ic v(xdut.xarr.xcell14.q)=0 v(xdut.xarr.xcell14.qb)={vdd}
.ic v(xdut.xdec.xrow14.hold)=0 v(xdut.xdec.xrow14.holdb)={vdd}
.ic v(xdut.xarr.xcell15.q)=0 v(xdut.xarr.xcell15.qb)={vdd}
.ic v(xdut.xdec.xrow15.hold)=0 v(xdut.xdec.xrow15.holdb)={vdd}
.ic v(xdut.xcol.xstore_sd)=0 v(xdut.xcol.xstore_sn)={vdd} v(xdut.xcol.xstore_md)={vdd} v(xdut.xcol.xstore_mn)=0
.ic v(xdut.xcol.xstore_fa)=0 v(xdut.xcol.xstore_fb)={vdd} v(xdut.xcol.xstore_f)={vdd} v(xdut.xcol.xstore_fbn)=0
.ic v(xdut.xcol.pcb)=0 v(xdut.xcol.xstore_ea)={vdd} v(xdut.xcol.xstore_eb)={vdd} v(xdut.xcol.xstore_errb)={vdd}
.ic v(xdut.xcol.xstore_da)={vdd} v(xdut.xcol.xstore_db)={vdd} v(dout)=0 v(xdut.xcol.xstore_doutb)={vdd}
.ic v(err)=0

.tran 10p 96.3000n 0 500p uic
.control
save v(vdd_port) i(vport) i(vxclk) i(vxdec) i(vxcol) i(vxarr)
run
rusage all
meas tran q_port integ i(vport) from=51.0000n to=91.0000n
meas tran q_xclk integ i(vxclk) from=51.0000n to=91.0000n
meas tran q_xdec integ i(vxdec) from=51.0000n to=91.0000n
meas tran q_xcol integ i(vxcol) from=51.0000n to=91.0000n
meas tran q_xarr integ i(vxarr) from=51.0000n to=91.0000n
let port_pj = -(q_port + q_xclk + q_xdec + q_xcol + q_xarr)*v(vdd_port)[0]/4*1e12
let read_power_mw = port_pj*1e-12/1e-08*1e3
let clkbuf_pj = -(q_xclk)*v(vdd_port)[0]/4*1e12
let clkbuf_share = clkbuf_pj/port_pj
let decoder_pj = -(q_xdec)*v(vdd_port)[0]/4*1e12
let decoder_share = decoder_pj/port_pj
let colcore_pj = -(q_xcol)*v(vdd_port)[0]/4*1e12
let colcore_share = colcore_pj/port_pj
let array_pj = -(q_xarr)*v(vdd_port)[0]/4*1e12
let array_share = array_pj/port_pj
echo "read_power_mw = $&read_power_mw"
echo "clkbuf_pj = $&clkbuf_pj"
echo "clkbuf_share = $&clkbuf_share"
echo "decoder_pj = $&decoder_pj"
echo "decoder_share = $&decoder_share"
echo "colcore_pj = $&colcore_pj"
echo "colcore_share = $&colcore_share"
echo "array_pj = $&array_pj"
echo "array_share = $&array_share"
.endc
.end
