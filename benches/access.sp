nowmask access bench (written by python3 -m nowmask.decks; edit the generator, not this file)
.include ../spice/array.sp
.include ../spice/colcore.sp
.include ../spice/nowmask.sp

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vclk clk_src 0 PWL(0.0000n 0 1.0000n 0 1.0500n {vdd} 6.0000n {vdd} 6.0500n 0 11.0000n 0 11.0500n {vdd} 16.0000n {vdd} 16.0500n 0 21.0000n 0 21.0500n {vdd} 26.0000n {vdd} 26.0500n 0 31.0000n 0 31.0500n {vdd} 36.0000n {vdd} 36.0500n 0)
Vre re_src 0 PWL(0.0000n 0 6.1000n 0 6.1500n {vdd} 26.1000n {vdd} 26.1500n 0)
Va0 a0_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd})
Va1 a1_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd})
Va2 a2_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd})
Va3 a3_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd})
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
Xdut clk re a0 a1 a2 a3 wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wbl wblb dout err vdd 0 nowmask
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

.tran 10p 36.3000n 0 500p uic
.control
save v(xdut.rwl15) v(xdut.so) v(vdd)
run
rusage all
let half = v(vdd)[0]/2
meas tran rwl_rise when v(xdut.rwl15)=$&half rise=1 from=20.5000n
meas tran so_rise when v(xdut.so)=$&half rise=1 from=20.5000n
let read_access_ns = (so_rise - rwl_rise)*1e9
echo "read_access_ns = $&read_access_ns"
.endc
.end
