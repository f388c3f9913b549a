column bench: read, keeper hold, precharge, write and leakage of the RBL column
.include ../../spice/cell8t.sp
.include ../../spice/array.sp
.include ../../spice/precharge.sp
.include ../../spice/sense.sp

vdd vdd 0 {vdd}

* STIMULUS
* Read row 15 at 3 ns, float 1 us from 9 ns, discharge with rows 14 and 15 from 1009 ns and
* precharge from 1014 ns, then write 1 and 0 into row 15 from 1018 ns.
vpcb   pcb_in   0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd} 1014n {vdd} 1014.05n 0 1017n 0 1017.05n {vdd})
vrwl15 rwl15_in 0 pwl(0 0 3n 0 3.05n {vdd} 6.5n {vdd} 6.55n 0 1009n 0 1009.05n {vdd} 1017n {vdd} 1017.05n 0)
vrwl14 rwl14_in 0 pwl(0 0 1009n 0 1009.05n {vdd} 1017n {vdd} 1017.05n 0)
vwwl15 wwl15_in 0 pwl(0 0 1019n 0 1019.05n {vdd} 1022n {vdd} 1022.05n 0 1024n 0 1024.05n {vdd} 1027n {vdd} 1027.05n 0)
vwbl   wbl_in   0 pwl(0 {vdd} 1023n {vdd} 1023.05n 0)
vwblb  wblb_in  0 pwl(0 {vdd} 1018n {vdd} 1018.05n 0 1023n 0 1023.05n {vdd})
vlow   low_in   0 0
vhigh  high_in  0 {vdd}

xbpcb   pcb     pcb_in   vdd 0 sg13g2_buf_4
xbrwl15 rwl15   rwl15_in vdd 0 sg13g2_buf_4
xbrwl14 rwl14   rwl14_in vdd 0 sg13g2_buf_4
xbrwl   rwl_off low_in   vdd 0 sg13g2_buf_4
xbwwl15 wwl15   wwl15_in vdd 0 sg13g2_buf_4
xbwwl   wwl_off low_in   vdd 0 sg13g2_buf_4
xbwbl   wbl     wbl_in   vdd 0 sg13g2_buf_4
xbwblb  wblb    wblb_in  vdd 0 sg13g2_buf_4
xbon    rwl_on  high_in  vdd 0 sg13g2_buf_1
xbpon   pcb_on  low_in   vdd 0 sg13g2_buf_1
xbsoff  so_off  high_in  vdd 0 sg13g2_buf_1

* COLUMN
xrow0 wwl_off wbl wblb rwl_off rbl vdd 0 cell8t
xrow1 wwl_off wbl wblb rwl_off rbl vdd 0 cell8t
xarr wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off
+ wwl_off wwl15 wbl wblb
+ rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rwl_off rwl_off rwl14 rwl15 rbl vdd 0 array
xpch rbl pcb so vdd precharge
xsense rbl pcb so vdd 0 sense
cstore so 0 2f

* PRECHARGE AGAINST ONE STACK AT 0.1 VDD
vfixp rbl_p 0 {0.9*vdd}
xpchr rbl_p pcb_on so_off vdd precharge
vfixs rbl_s 0 {0.9*vdd}
xstack wwl_off wbl wblb rwl_on rbl_s vdd 0 cell8t
vfixf rbl_f 0 {vdd}
xfight wwl_off wbl wblb rwl_on rbl_f vdd 0 cell8t

* SENSE TRIP
* A slow ramp straight onto a spare sense input gives the static trip point.
vramp rbl_t 0 pwl(0 {vdd} 100n 0)
xtrip rbl_t so_off so_t vdd 0 sense
ctrip so_t 0 2f

* IDLE CELL LEAKAGE
vlkdd  vdd  vdd_l  0
vlkbl  wbl  wbl_l  0
vlkblb wblb wblb_l 0
vlkrbl vdd  rbl_l  0
xleak wwl_off wbl_l wblb_l rwl_off rbl_l vdd_l 0 cell8t

* CELL STATES
* Row 0 stands for the 1-read cell, every other row holds 0.
.ic v(rbl)={vdd} v(so)={vdd}
.ic v(xrow0.q)={vdd} v(xrow0.qb)=0 v(xrow1.q)=0 v(xrow1.qb)={vdd}
.ic v(xarr.xcell2.q)=0 v(xarr.xcell3.q)=0 v(xarr.xcell4.q)=0 v(xarr.xcell5.q)=0
.ic v(xarr.xcell6.q)=0 v(xarr.xcell7.q)=0 v(xarr.xcell8.q)=0 v(xarr.xcell9.q)=0
.ic v(xarr.xcell10.q)=0 v(xarr.xcell11.q)=0 v(xarr.xcell12.q)=0 v(xarr.xcell13.q)=0
.ic v(xarr.xcell14.q)=0 v(xarr.xcell15.q)=0
.ic v(xarr.xcell2.qb)={vdd} v(xarr.xcell3.qb)={vdd} v(xarr.xcell4.qb)={vdd} v(xarr.xcell5.qb)={vdd}
.ic v(xarr.xcell6.qb)={vdd} v(xarr.xcell7.qb)={vdd} v(xarr.xcell8.qb)={vdd} v(xarr.xcell9.qb)={vdd}
.ic v(xarr.xcell10.qb)={vdd} v(xarr.xcell11.qb)={vdd} v(xarr.xcell12.qb)={vdd} v(xarr.xcell13.qb)={vdd}
.ic v(xarr.xcell14.qb)={vdd} v(xarr.xcell15.qb)={vdd}
.ic v(xstack.q)=0 v(xstack.qb)={vdd} v(xfight.q)=0 v(xfight.qb)={vdd} v(xleak.q)=0 v(xleak.qb)={vdd}

.control
save v(vdd) v(rbl_t) v(so_t) v(rwl15) v(so) v(rbl) v(pcb) v(xarr.xcell15.q) i(vfixp) i(vfixs) i(vfixf) i(vlkdd) i(vlkbl) i(vlkblb) i(vlkrbl)
tran 10p 1029n 0 100p
let vdd = v(vdd)[0]
let half = vdd/2

* Every measure starts from a failing value, because a failed measure keeps it.
let t_read = 1
let v_trip = vdd
let rbl_min = 0
let so_max = vdd
let rbl_start = vdd
let t_pcb = -1
let rbl_end = 0
let i_pch = 0
let i_stack = -1
let i_fight = -1
let q_one = 0
let q_zero = vdd
let q_read = vdd
let i_dd = 1
let i_bl = 1
let i_blb = 1
let i_rbl = 1

* READ
meas tran t_read trig v(rwl15) val=$&half rise=1 targ v(so) val=$&half rise=1 td=3n
meas tran v_trip find v(rbl_t) when v(so_t)=$&half rise=1
let rwl_to_so_ns = t_read*1e9
let trip_frac = v_trip/vdd

* KEEPER HOLD
meas tran rbl_min min v(rbl) from=10n to=1008n
meas tran so_max max v(so) from=10n to=1008n
let keeper_hold_ok = (rbl_min gt v_trip) and (so_max lt half)
let hold_rbl_frac = rbl_min/vdd

* PRECHARGE WITH TWO ROWS HELD
meas tran rbl_start find v(rbl) at=1013.9n
meas tran t_pcb when v(pcb)=$&half fall=1 td=1010n
let t_end = t_pcb + 2.1n
if vdd gt 1.0
  let t_end = t_pcb + 0.9n
end
if t_pcb gt 0
  meas tran rbl_end find v(rbl) at=$&t_end
end
let bl_end_frac = rbl_end/vdd
let bl_start_frac = rbl_start/vdd

* PRECHARGE RATIO
meas tran i_pch avg i(vfixp) from=1n to=2n
meas tran i_stack avg i(vfixs) from=1n to=2n
let pch_ratio = i_pch/(-i_stack)
let i_stack_ua = -i_stack*1e6
meas tran i_fight avg i(vfixf) from=1n to=2n
let fight_ua = -i_fight*1e6

* WRITE
meas tran q_one find v(xarr.xcell15.q) at=1023n
meas tran q_zero find v(xarr.xcell15.q) at=1028.5n
meas tran q_read find v(xarr.xcell15.q) at=6.5n
let read_flip_ok = q_read lt 0.1*vdd
let write_ok = (q_one gt 0.9*vdd) and (q_zero lt 0.1*vdd)

* LEAKAGE
meas tran i_dd avg i(vlkdd) from=10n to=80n
meas tran i_bl avg i(vlkbl) from=10n to=80n
meas tran i_blb avg i(vlkblb) from=10n to=80n
meas tran i_rbl avg i(vlkrbl) from=10n to=80n
let cell_leak_na = (i_dd + i_bl + i_blb + i_rbl)*1e9

echo rwl_to_so_ns = $&rwl_to_so_ns
echo trip_frac = $&trip_frac
echo pch_ratio = $&pch_ratio
echo stack_ua = $&i_stack_ua
echo fight_ua = $&fight_ua
echo bl_start_frac = $&bl_start_frac
echo bl_end_frac = $&bl_end_frac
echo keeper_hold_ok = $&keeper_hold_ok
echo hold_rbl_frac = $&hold_rbl_frac
echo write_ok = $&write_ok
echo read_flip_ok = $&read_flip_ok
echo cell_leak_na = $&cell_leak_na
rusage all
.endc
