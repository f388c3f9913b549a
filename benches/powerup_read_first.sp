nowmask powerup_read_first bench (written by python3 -m nowmask.decks; edit the generator, not this file)
.include ../spice/array.sp
.include ../spice/colcore.sp
.include ../spice/nowmask.sp

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vport vdd_port 0 PWL(0 0 0.8n {vdd})
Vclk clk_src 0 PWL(0.0000n 0 1.0000n 0 1.0500n {vdd} 6.0000n {vdd} 6.0500n 0 11.0000n 0 11.0500n {vdd} 16.0000n {vdd} 16.0500n 0 21.0000n 0 21.0500n {vdd} 26.0000n {vdd} 26.0500n 0)
Vre re_src 0 PWL(0.0000n {vdd} 16.1000n {vdd} 16.1500n 0)
Va0 a0_src 0 PWL(0.0000n 0)
Va1 a1_src 0 PWL(0.0000n 0)
Va2 a2_src 0 PWL(0.0000n 0)
Va3 a3_src 0 PWL(0.0000n 0)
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
Xdut clk re a0 a1 a2 a3 wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wbl wblb dout err vdd_port 0 nowmask
.ic v(xdut.xcol.xcell0_q)={vdd} v(xdut.xcol.xcell0_qb)=0
.ic v(xdut.xdec.xrow0.hold)=0 v(xdut.xdec.xrow0.holdb)={vdd}
.ic v(xdut.xcol.xcell1_q)=0 v(xdut.xcol.xcell1_qb)={vdd}
.ic v(xdut.xdec.xrow1.hold)=0 v(xdut.xdec.xrow1.holdb)={vdd}
.ic v(xdut.xarr.xcell2.q)=0 v(xdut.xarr.xcell2.qb)={vdd}
.ic v(xdut.xdec.xrow2.hold)=0 v(xdut.xdec.xrow2.holdb)={vdd}
.ic v(xdut.xarr.xcell3.q)=0 v(xdut.xarr.xcell3.qb)={vdd}
.ic v(xdut.xdec.xrow3.hold)={vdd} v(xdut.xdec.xrow3.holdb)=0
.ic v(xdut.xarr.xcell4.q)=0 v(xdut.xarr.xcell4.qb)={vdd}
.ic v(xdut.xdec.xrow4.hold)=0 v(xdut.xdec.xrow4.holdb)={vdd}
.ic v(xdut.xarr.xcell5.q)=0 v(xdut.xarr.xcell5.qb)={vdd}
.ic v(xdut.xdec.xrow5.hold)=0 v(xdut.xdec.xrow5.holdb)={vdd}
.ic v(xdut.xarr.xcell6.q)=0 v(xdut.xarr.xcell6.qb)={vdd}
.ic v(xdut.xdec.xrow6.hold)={vdd} v(xdut.xdec.xrow6.holdb)=0
.ic v(xdut.xarr.xcell7.q)=0 v(xdut.xarr.xcell7.qb)={vdd}
.ic v(xdut.xdec.xrow7.hold)=0 v(xdut.xdec.xrow7.holdb)={vdd}
.ic v(xdut.xarr.xcell8.q)=0 v(xdut.xarr.xcell8.qb)={vdd}
.ic v(xdut.xdec.xrow8.hold)=0 v(xdut.xdec.xrow8.holdb)={vdd}
.ic v(xdut.xarr.xcell9.q)=0 v(xdut.xarr.xcell9.qb)={vdd}
.ic v(xdut.xdec.xrow9.hold)={vdd} v(xdut.xdec.xrow9.holdb)=0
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
.ic v(xdut.xdec.xrow15.hold)={vdd} v(xdut.xdec.xrow15.holdb)=0
.ic v(xdut.xcol.xstore_sd)={vdd} v(xdut.xcol.xstore_sn)=0 v(xdut.xcol.xstore_md)=0 v(xdut.xcol.xstore_mn)={vdd}
.ic v(xdut.xcol.xstore_fa)={vdd} v(xdut.xcol.xstore_fb)=0 v(xdut.xcol.xstore_f)=0 v(xdut.xcol.xstore_fbn)={vdd}
.ic v(xdut.xcol.pcb)={vdd} v(xdut.xcol.xstore_ea)={vdd} v(xdut.xcol.xstore_eb)={vdd} v(xdut.xcol.xstore_errb)={vdd}
.ic v(xdut.xcol.xstore_da)={vdd} v(xdut.xcol.xstore_db)={vdd} v(dout)={vdd} v(xdut.xcol.xstore_doutb)=0
.ic v(err)=0
.ic v(xdut.rbl)=0

.tran 10p 26.3000n 0 100p uic
.control
save v(dout) v(err) v(vdd)
run
rusage all
let half = v(vdd)[0]/2
meas tran dout_c0 find v(dout) at=16.0000n
meas tran err_c0 find v(err) at=16.0000n
let read1_ok = (dout_c0 gt half) * (err_c0 lt half)
meas tran dout_c1 find v(dout) at=26.0000n
meas tran err_c1 find v(err) at=26.0000n
let read2_ok = (dout_c1 gt half) * (err_c1 lt half)
echo "edge1_read_ok = $&read1_ok"
echo "edge2_read_ok = $&read2_ok"
.endc
.end
