nowmask pattern bench (written by python3 -m nowmask.decks; edit the generator, not this file)
.include ../spice/array.sp
.include ../spice/colcore.sp
.include ../spice/nowmask.sp

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vclk clk_src 0 PWL(0.0000n 0 1.0000n 0 1.0500n {vdd} 6.0000n {vdd} 6.0500n 0 11.0000n 0 11.0500n {vdd} 16.0000n {vdd} 16.0500n 0 21.0000n 0 21.0500n {vdd} 26.0000n {vdd} 26.0500n 0 31.0000n 0 31.0500n {vdd} 36.0000n {vdd} 36.0500n 0 41.0000n 0 41.0500n {vdd} 46.0000n {vdd} 46.0500n 0 51.0000n 0 51.0500n {vdd} 56.0000n {vdd} 56.0500n 0 61.0000n 0 61.0500n {vdd} 66.0000n {vdd} 66.0500n 0 71.0000n 0 71.0500n {vdd} 76.0000n {vdd} 76.0500n 0 81.0000n 0 81.0500n {vdd} 86.0000n {vdd} 86.0500n 0 91.0000n 0 91.0500n {vdd} 96.0000n {vdd} 96.0500n 0 101.0000n 0 101.0500n {vdd} 106.0000n {vdd} 106.0500n 0 111.0000n 0 111.0500n {vdd} 116.0000n {vdd} 116.0500n 0 121.0000n 0 121.0500n {vdd} 126.0000n {vdd} 126.0500n 0 131.0000n 0 131.0500n {vdd} 136.0000n {vdd} 136.0500n 0 141.0000n 0 141.0500n {vdd} 146.0000n {vdd} 146.0500n 0 151.0000n 0 151.0500n {vdd} 156.0000n {vdd} 156.0500n 0 161.0000n 0 161.0500n {vdd} 166.0000n {vdd} 166.0500n 0 171.0000n 0 171.0500n {vdd} 176.0000n {vdd} 176.0500n 0 181.0000n 0 181.0500n {vdd} 186.0000n {vdd} 186.0500n 0 191.0000n 0 191.0500n {vdd} 196.0000n {vdd} 196.0500n 0 201.0000n 0 201.0500n {vdd} 206.0000n {vdd} 206.0500n 0 211.0000n 0 211.0500n {vdd} 216.0000n {vdd} 216.0500n 0 221.0000n 0 221.0500n {vdd} 226.0000n {vdd} 226.0500n 0 231.0000n 0 231.0500n {vdd} 236.0000n {vdd} 236.0500n 0 241.0000n 0 241.0500n {vdd} 246.0000n {vdd} 246.0500n 0 251.0000n 0 251.0500n {vdd} 256.0000n {vdd} 256.0500n 0 261.0000n 0 261.0500n {vdd} 266.0000n {vdd} 266.0500n 0 271.0000n 0 271.0500n {vdd} 276.0000n {vdd} 276.0500n 0 281.0000n 0 281.0500n {vdd} 286.0000n {vdd} 286.0500n 0 291.0000n 0 291.0500n {vdd} 296.0000n {vdd} 296.0500n 0 301.0000n 0 301.0500n {vdd} 306.0000n {vdd} 306.0500n 0 311.0000n 0 311.0500n {vdd} 316.0000n {vdd} 316.0500n 0 321.0000n 0 321.0500n {vdd} 326.0000n {vdd} 326.0500n 0 331.0000n 0 331.0500n {vdd} 336.0000n {vdd} 336.0500n 0 341.0000n 0 341.0500n {vdd} 346.0000n {vdd} 346.0500n 0 351.0000n 0 351.0500n {vdd} 356.0000n {vdd} 356.0500n 0 361.0000n 0 361.0500n {vdd} 366.0000n {vdd} 366.0500n 0)
Vre re_src 0 PWL(0.0000n 0 16.1000n 0 16.1500n {vdd} 176.1000n {vdd} 176.1500n 0 196.1000n 0 196.1500n {vdd} 356.1000n {vdd} 356.1500n 0)
Va0 a0_src 0 PWL(0.0000n 0 26.1000n 0 26.1500n {vdd} 36.1000n {vdd} 36.1500n 0 46.1000n 0 46.1500n {vdd} 56.1000n {vdd} 56.1500n 0 66.1000n 0 66.1500n {vdd} 76.1000n {vdd} 76.1500n 0 86.1000n 0 86.1500n {vdd} 96.1000n {vdd} 96.1500n 0 106.1000n 0 106.1500n {vdd} 116.1000n {vdd} 116.1500n 0 126.1000n 0 126.1500n {vdd} 136.1000n {vdd} 136.1500n 0 146.1000n 0 146.1500n {vdd} 156.1000n {vdd} 156.1500n 0 166.1000n 0 166.1500n {vdd} 196.1000n {vdd} 196.1500n 0 206.1000n 0 206.1500n {vdd} 216.1000n {vdd} 216.1500n 0 226.1000n 0 226.1500n {vdd} 236.1000n {vdd} 236.1500n 0 246.1000n 0 246.1500n {vdd} 256.1000n {vdd} 256.1500n 0 266.1000n 0 266.1500n {vdd} 276.1000n {vdd} 276.1500n 0 286.1000n 0 286.1500n {vdd} 296.1000n {vdd} 296.1500n 0 306.1000n 0 306.1500n {vdd} 316.1000n {vdd} 316.1500n 0 326.1000n 0 326.1500n {vdd} 336.1000n {vdd} 336.1500n 0 346.1000n 0 346.1500n {vdd})
Va1 a1_src 0 PWL(0.0000n 0 36.1000n 0 36.1500n {vdd} 56.1000n {vdd} 56.1500n 0 76.1000n 0 76.1500n {vdd} 96.1000n {vdd} 96.1500n 0 116.1000n 0 116.1500n {vdd} 136.1000n {vdd} 136.1500n 0 156.1000n 0 156.1500n {vdd} 196.1000n {vdd} 196.1500n 0 216.1000n 0 216.1500n {vdd} 236.1000n {vdd} 236.1500n 0 256.1000n 0 256.1500n {vdd} 276.1000n {vdd} 276.1500n 0 296.1000n 0 296.1500n {vdd} 316.1000n {vdd} 316.1500n 0 336.1000n 0 336.1500n {vdd})
Va2 a2_src 0 PWL(0.0000n 0 56.1000n 0 56.1500n {vdd} 96.1000n {vdd} 96.1500n 0 136.1000n 0 136.1500n {vdd} 196.1000n {vdd} 196.1500n 0 236.1000n 0 236.1500n {vdd} 276.1000n {vdd} 276.1500n 0 316.1000n 0 316.1500n {vdd})
Va3 a3_src 0 PWL(0.0000n 0 96.1000n 0 96.1500n {vdd} 196.1000n {vdd} 196.1500n 0 276.1000n 0 276.1500n {vdd})
Vwbl wbl_src 0 PWL(0.0000n 0 6.1000n 0 6.1500n {vdd} 186.1000n {vdd} 186.1500n 0)
Vwblb wblb_src 0 PWL(0.0000n {vdd} 6.1000n {vdd} 6.1500n 0 186.1000n 0 186.1500n {vdd})
Vwwl0 wwl0_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl1 wwl1_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Vwwl2 wwl2_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl3 wwl3_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Vwwl4 wwl4_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl5 wwl5_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Vwwl6 wwl6_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl7 wwl7_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Vwwl8 wwl8_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl9 wwl9_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Vwwl10 wwl10_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl11 wwl11_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Vwwl12 wwl12_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl13 wwl13_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Vwwl14 wwl14_src 0 PWL(0.0000n 0 1.5000n 0 1.5500n {vdd} 5.5000n {vdd} 5.5500n 0 181.5000n 0 181.5500n {vdd} 185.5000n {vdd} 185.5500n 0)
Vwwl15 wwl15_src 0 PWL(0.0000n 0 11.5000n 0 11.5500n {vdd} 15.5000n {vdd} 15.5500n 0 191.5000n 0 191.5500n {vdd} 195.5000n {vdd} 195.5500n 0)
Xbclk clk clk_src vdd 0 sg13g2_buf_4
Xbre re re_src vdd 0 sg13g2_buf_1
Xba0 a0 a0_src vdd 0 sg13g2_buf_1
Xba1 a1 a1_src vdd 0 sg13g2_buf_1
Xba2 a2 a2_src vdd 0 sg13g2_buf_1
Xba3 a3 a3_src vdd 0 sg13g2_buf_1
Xbwwl0 wwl0 wwl0_src vdd 0 sg13g2_buf_1
Xbwwl1 wwl1 wwl1_src vdd 0 sg13g2_buf_1
Xbwwl2 wwl2 wwl2_src vdd 0 sg13g2_buf_1
Xbwwl3 wwl3 wwl3_src vdd 0 sg13g2_buf_1
Xbwwl4 wwl4 wwl4_src vdd 0 sg13g2_buf_1
Xbwwl5 wwl5 wwl5_src vdd 0 sg13g2_buf_1
Xbwwl6 wwl6 wwl6_src vdd 0 sg13g2_buf_1
Xbwwl7 wwl7 wwl7_src vdd 0 sg13g2_buf_1
Xbwwl8 wwl8 wwl8_src vdd 0 sg13g2_buf_1
Xbwwl9 wwl9 wwl9_src vdd 0 sg13g2_buf_1
Xbwwl10 wwl10 wwl10_src vdd 0 sg13g2_buf_1
Xbwwl11 wwl11 wwl11_src vdd 0 sg13g2_buf_1
Xbwwl12 wwl12 wwl12_src vdd 0 sg13g2_buf_1
Xbwwl13 wwl13 wwl13_src vdd 0 sg13g2_buf_1
Xbwwl14 wwl14 wwl14_src vdd 0 sg13g2_buf_1
Xbwwl15 wwl15 wwl15_src vdd 0 sg13g2_buf_1
Xbwbl wbl wbl_src vdd 0 sg13g2_buf_4
Xbwblb wblb wblb_src vdd 0 sg13g2_buf_4
Xldout dout_load dout vdd 0 sg13g2_inv_1
Xlerr err_load err vdd 0 sg13g2_inv_1

* PORT
Xdut clk re a0 a1 a2 a3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl wblb dout err vdd 0 nowmask
.ic v(xdut.xcol.xcell0_q)={vdd} v(xdut.xcol.xcell0_qb)=0
.ic v(xdut.xdec.xrow0.hold)=0 v(xdut.xdec.xrow0.holdb)={vdd}
.ic v(xdut.xcol.xcell1_q)=0 v(xdut.xcol.xcell1_qb)={vdd}
.ic v(xdut.xdec.xrow1.hold)=0 v(xdut.xdec.xrow1.holdb)={vdd}
.ic v(xdut.xarr.xcell2.q)={vdd} v(xdut.xarr.xcell2.qb)=0
.ic v(xdut.xdec.xrow2.hold)=0 v(xdut.xdec.xrow2.holdb)={vdd}
.ic v(xdut.xarr.xcell3.q)=0 v(xdut.xarr.xcell3.qb)={vdd}
.ic v(xdut.xdec.xrow3.hold)=0 v(xdut.xdec.xrow3.holdb)={vdd}
.ic v(xdut.xarr.xcell4.q)={vdd} v(xdut.xarr.xcell4.qb)=0
.ic v(xdut.xdec.xrow4.hold)=0 v(xdut.xdec.xrow4.holdb)={vdd}
.ic v(xdut.xarr.xcell5.q)=0 v(xdut.xarr.xcell5.qb)={vdd}
.ic v(xdut.xdec.xrow5.hold)=0 v(xdut.xdec.xrow5.holdb)={vdd}
.ic v(xdut.xarr.xcell6.q)={vdd} v(xdut.xarr.xcell6.qb)=0
.ic v(xdut.xdec.xrow6.hold)=0 v(xdut.xdec.xrow6.holdb)={vdd}
.ic v(xdut.xarr.xcell7.q)=0 v(xdut.xarr.xcell7.qb)={vdd}
.ic v(xdut.xdec.xrow7.hold)=0 v(xdut.xdec.xrow7.holdb)={vdd}
.ic v(xdut.xarr.xcell8.q)={vdd} v(xdut.xarr.xcell8.qb)=0
.ic v(xdut.xdec.xrow8.hold)=0 v(xdut.xdec.xrow8.holdb)={vdd}
.ic v(xdut.xarr.xcell9.q)=0 v(xdut.xarr.xcell9.qb)={vdd}
.ic v(xdut.xdec.xrow9.hold)=0 v(xdut.xdec.xrow9.holdb)={vdd}
.ic v(xdut.xarr.xcell10.q)={vdd} v(xdut.xarr.xcell10.qb)=0
.ic v(xdut.xdec.xrow10.hold)=0 v(xdut.xdec.xrow10.holdb)={vdd}
.ic v(xdut.xarr.xcell11.q)=0 v(xdut.xarr.xcell11.qb)={vdd}
.ic v(xdut.xdec.xrow11.hold)=0 v(xdut.xdec.xrow11.holdb)={vdd}
.ic v(xdut.xarr.xcell12.q)={vdd} v(xdut.xarr.xcell12.qb)=0
.ic v(xdut.xdec.xrow12.hold)=0 v(xdut.xdec.xrow12.holdb)={vdd}
.ic v(xdut.xarr.xcell13.q)=0 v(xdut.xarr.xcell13.qb)={vdd}
.ic v(xdut.xdec.xrow13.hold)=0 v(xdut.xdec.xrow13.holdb)={vdd}
.ic v(xdut.xarr.xcell14.q)={vdd} v(xdut.xarr.xcell14.qb)=0
.ic v(xdut.xdec.xrow14.hold)=0 v(xdut.xdec.xrow14.holdb)={vdd}
.ic v(xdut.xarr.xcell15.q)=0 v(xdut.xarr.xcell15.qb)={vdd}
.ic v(xdut.xdec.xrow15.hold)=0 v(xdut.xdec.xrow15.holdb)={vdd}
.ic v(xdut.xcol.xstore_sd)=0 v(xdut.xcol.xstore_sn)={vdd} v(xdut.xcol.xstore_md)={vdd} v(xdut.xcol.xstore_mn)=0
.ic v(xdut.xcol.xstore_fa)=0 v(xdut.xcol.xstore_fb)={vdd} v(xdut.xcol.xstore_f)={vdd} v(xdut.xcol.xstore_fbn)=0
.ic v(xdut.xcol.pcb)=0 v(xdut.xcol.xstore_ea)={vdd} v(xdut.xcol.xstore_eb)={vdd} v(xdut.xcol.xstore_errb)={vdd}
.ic v(xdut.xcol.xstore_da)={vdd} v(xdut.xcol.xstore_db)={vdd} v(dout)=0 v(xdut.xcol.xstore_doutb)={vdd}
.ic v(err)=0

.tran 10p 366.3000n 0 200p uic
.control
save v(dout) v(err) v(vdd)
run
rusage all
let half = v(vdd)[0]/2
meas tran dout_c2 find v(dout) at=36.0000n
meas tran err_c2 find v(err) at=36.0000n
meas tran dout_c3 find v(dout) at=46.0000n
meas tran err_c3 find v(err) at=46.0000n
meas tran dout_c4 find v(dout) at=56.0000n
meas tran err_c4 find v(err) at=56.0000n
meas tran dout_c5 find v(dout) at=66.0000n
meas tran err_c5 find v(err) at=66.0000n
meas tran dout_c6 find v(dout) at=76.0000n
meas tran err_c6 find v(err) at=76.0000n
meas tran dout_c7 find v(dout) at=86.0000n
meas tran err_c7 find v(err) at=86.0000n
meas tran dout_c8 find v(dout) at=96.0000n
meas tran err_c8 find v(err) at=96.0000n
meas tran dout_c9 find v(dout) at=106.0000n
meas tran err_c9 find v(err) at=106.0000n
meas tran dout_c10 find v(dout) at=116.0000n
meas tran err_c10 find v(err) at=116.0000n
meas tran dout_c11 find v(dout) at=126.0000n
meas tran err_c11 find v(err) at=126.0000n
meas tran dout_c12 find v(dout) at=136.0000n
meas tran err_c12 find v(err) at=136.0000n
meas tran dout_c13 find v(dout) at=146.0000n
meas tran err_c13 find v(err) at=146.0000n
meas tran dout_c14 find v(dout) at=156.0000n
meas tran err_c14 find v(err) at=156.0000n
meas tran dout_c15 find v(dout) at=166.0000n
meas tran err_c15 find v(err) at=166.0000n
meas tran dout_c16 find v(dout) at=176.0000n
meas tran err_c16 find v(err) at=176.0000n
meas tran dout_c17 find v(dout) at=186.0000n
meas tran err_c17 find v(err) at=186.0000n
meas tran dout_c20 find v(dout) at=216.0000n
meas tran err_c20 find v(err) at=216.0000n
meas tran dout_c21 find v(dout) at=226.0000n
meas tran err_c21 find v(err) at=226.0000n
meas tran dout_c22 find v(dout) at=236.0000n
meas tran err_c22 find v(err) at=236.0000n
meas tran dout_c23 find v(dout) at=246.0000n
meas tran err_c23 find v(err) at=246.0000n
meas tran dout_c24 find v(dout) at=256.0000n
meas tran err_c24 find v(err) at=256.0000n
meas tran dout_c25 find v(dout) at=266.0000n
meas tran err_c25 find v(err) at=266.0000n
meas tran dout_c26 find v(dout) at=276.0000n
meas tran err_c26 find v(err) at=276.0000n
meas tran dout_c27 find v(dout) at=286.0000n
meas tran err_c27 find v(err) at=286.0000n
meas tran dout_c28 find v(dout) at=296.0000n
meas tran err_c28 find v(err) at=296.0000n
meas tran dout_c29 find v(dout) at=306.0000n
meas tran err_c29 find v(err) at=306.0000n
meas tran dout_c30 find v(dout) at=316.0000n
meas tran err_c30 find v(err) at=316.0000n
meas tran dout_c31 find v(dout) at=326.0000n
meas tran err_c31 find v(err) at=326.0000n
meas tran dout_c32 find v(dout) at=336.0000n
meas tran err_c32 find v(err) at=336.0000n
meas tran dout_c33 find v(dout) at=346.0000n
meas tran err_c33 find v(err) at=346.0000n
meas tran dout_c34 find v(dout) at=356.0000n
meas tran err_c34 find v(err) at=356.0000n
meas tran dout_c35 find v(dout) at=366.0000n
meas tran err_c35 find v(err) at=366.0000n
let bit_errors = (dout_c2 gt half) + (dout_c3 lt half) + (dout_c4 gt half) + (dout_c5 lt half) + (dout_c6 gt half) + (dout_c7 lt half) + (dout_c8 gt half) + (dout_c9 lt half) + (dout_c10 gt half) + (dout_c11 lt half) + (dout_c12 gt half) + (dout_c13 lt half) + (dout_c14 gt half) + (dout_c15 lt half) + (dout_c16 gt half) + (dout_c17 lt half) + (dout_c20 lt half) + (dout_c21 gt half) + (dout_c22 lt half) + (dout_c23 gt half) + (dout_c24 lt half) + (dout_c25 gt half) + (dout_c26 lt half) + (dout_c27 gt half) + (dout_c28 lt half) + (dout_c29 gt half) + (dout_c30 lt half) + (dout_c31 gt half) + (dout_c32 lt half) + (dout_c33 gt half) + (dout_c34 lt half) + (dout_c35 gt half)
let err_flags = (err_c2 gt half) + (err_c3 gt half) + (err_c4 gt half) + (err_c5 gt half) + (err_c6 gt half) + (err_c7 gt half) + (err_c8 gt half) + (err_c9 gt half) + (err_c10 gt half) + (err_c11 gt half) + (err_c12 gt half) + (err_c13 gt half) + (err_c14 gt half) + (err_c15 gt half) + (err_c16 gt half) + (err_c17 gt half) + (err_c20 gt half) + (err_c21 gt half) + (err_c22 gt half) + (err_c23 gt half) + (err_c24 gt half) + (err_c25 gt half) + (err_c26 gt half) + (err_c27 gt half) + (err_c28 gt half) + (err_c29 gt half) + (err_c30 gt half) + (err_c31 gt half) + (err_c32 gt half) + (err_c33 gt half) + (err_c34 gt half) + (err_c35 gt half)
echo "bit_errors = $&bit_errors"
echo "err_flags = $&err_flags"
.endc
.end
