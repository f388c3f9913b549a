* decoder and clock buffer
.include ../../spice/clkbuf.sp
.include ../../spice/decoder.sp

* SUPPLIES
vdec vddd 0 {vdd}
vbuf vddb 0 {vdd}

* CLOCK, 100 MHZ, RISING AT 2 NS
vclk clksrc 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
xbclk CLKIN clksrc vddb 0 sg13g2_buf_2

* ADDRESS AND RE
* Rows by rising edge: 0, 15, 0, 15, 0, 5, 10, then RE low at the eighth edge.
* Every change starts 0.1 ns after the falling edge at the sources, so it reaches the pins a little
* earlier than the interface allows, which is the harder case for the hold latch.
.param slope=0.1n
va0 a0src 0 pwl(0 0 7.05n 0 '7.05n+slope' {vdd} 17.05n {vdd} '17.05n+slope' 0 27.05n 0 '27.05n+slope' {vdd} 37.05n {vdd} '37.05n+slope' 0 47.05n 0 '47.05n+slope' {vdd} 57.05n {vdd} '57.05n+slope' 0)
va1 a1src 0 pwl(0 0 7.05n 0 '7.05n+slope' {vdd} 17.05n {vdd} '17.05n+slope' 0 27.05n 0 '27.05n+slope' {vdd} 37.05n {vdd} '37.05n+slope' 0 57.05n 0 '57.05n+slope' {vdd})
va2 a2src 0 pwl(0 0 7.05n 0 '7.05n+slope' {vdd} 17.05n {vdd} '17.05n+slope' 0 27.05n 0 '27.05n+slope' {vdd} 37.05n {vdd} '37.05n+slope' 0 47.05n 0 '47.05n+slope' {vdd} 57.05n {vdd} '57.05n+slope' 0)
va3 a3src 0 pwl(0 0 7.05n 0 '7.05n+slope' {vdd} 17.05n {vdd} '17.05n+slope' 0 27.05n 0 '27.05n+slope' {vdd} 37.05n {vdd} '37.05n+slope' 0 57.05n 0 '57.05n+slope' {vdd})
vre resrc 0 pwl(0 {vdd} 67.05n {vdd} '67.05n+slope' 0)
xba0 A0 a0src vddb 0 sg13g2_buf_2
xba1 A1 a1src vddb 0 sg13g2_buf_2
xba2 A2 a2src vddb 0 sg13g2_buf_2
xba3 A3 a3src vddb 0 sg13g2_buf_2
xbre RE resrc vddb 0 sg13g2_buf_2

* DEVICE UNDER TEST
xclk CLKIN CLK CLKB vddd 0 clkbuf
xdec CLK CLKB RE A0 A1 A2 A3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 vddd 0 decoder

* STORE CLOCK LOAD
cstore1 CLK 0 10f
cstore2 CLKB 0 10f

* ROW LOADS
.subckt rowload RWL
xgate 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16  ; read-access gates of 16 columns
cwire RWL 0 11f
.ends rowload
xl0 RWL0 rowload
xl1 RWL1 rowload
xl2 RWL2 rowload
xl3 RWL3 rowload
xl4 RWL4 rowload
xl5 RWL5 rowload
xl6 RWL6 rowload
xl7 RWL7 rowload
xl8 RWL8 rowload
xl9 RWL9 rowload
xl10 RWL10 rowload
xl11 RWL11 rowload
xl12 RWL12 rowload
xl13 RWL13 rowload
xl14 RWL14 rowload
xl15 RWL15 rowload

* HOLD LATCHES CLEAR AT START
.ic v(xdec.xrow0.hold)=0 v(xdec.xrow1.hold)=0 v(xdec.xrow2.hold)=0 v(xdec.xrow3.hold)=0
.ic v(xdec.xrow4.hold)=0 v(xdec.xrow5.hold)=0 v(xdec.xrow6.hold)=0 v(xdec.xrow7.hold)=0
.ic v(xdec.xrow8.hold)=0 v(xdec.xrow9.hold)=0 v(xdec.xrow10.hold)=0 v(xdec.xrow11.hold)=0
.ic v(xdec.xrow12.hold)=0 v(xdec.xrow13.hold)=0 v(xdec.xrow14.hold)=0 v(xdec.xrow15.hold)=0

.save v(vddd) v(CLKIN) v(CLK) v(A0) i(vdec)
.save v(RWL0) v(RWL1) v(RWL2) v(RWL3) v(RWL4) v(RWL5) v(RWL6) v(RWL7)
.save v(RWL8) v(RWL9) v(RWL10) v(RWL11) v(RWL12) v(RWL13) v(RWL14) v(RWL15)
.save v(xdec.xrow5.dec) v(xdec.xrow10.dec)
.save v(xdec.xrow0.hold) v(xdec.xrow1.hold) v(xdec.xrow2.hold) v(xdec.xrow3.hold)
.save v(xdec.xrow4.hold) v(xdec.xrow5.hold) v(xdec.xrow6.hold) v(xdec.xrow7.hold)
.save v(xdec.xrow8.hold) v(xdec.xrow9.hold) v(xdec.xrow10.hold) v(xdec.xrow11.hold)
.save v(xdec.xrow12.hold) v(xdec.xrow13.hold) v(xdec.xrow14.hold) v(xdec.xrow15.hold)

.control
option klu
tran 10p 81.5n 0 50p
let failed = 0
meas tran vsup find v(vddd) at=1n
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup

* clock edges at the clock buffer input
let t_rise2 = -1
let t_fall6 = -1
let t_rise7 = -1
let t_rise8 = -1
meas tran t_rise2 when v(CLKIN)=half rise=2
meas tran t_fall6 when v(CLKIN)=half fall=6
meas tran t_rise7 when v(CLKIN)=half rise=7
meas tran t_rise8 when v(CLKIN)=half rise=8
if t_rise2 < 0 or t_fall6 < 0 or t_rise7 < 0 or t_rise8 < 0
  let failed = 1
end

* CLKIN to RWL15, row 0 to row 15
let t_rwl15 = -1
meas tran t_rwl15 when v(RWL15)=half rise=1
let clk_to_rwl_ns = (t_rwl15 - t_rise2)*1e9

* hold across the low half, row 5 to row 10
let rwl5_min = -1
let rwl10_max = 9
let rwl5_after = 9
let t_rwl5_off = -1
meas tran rwl5_min min v(RWL5) from=$&t_fall6 to=$&t_rise7
meas tran rwl10_max max v(RWL10) from=$&t_fall6 to=$&t_rise7
meas tran t_rwl5_off when v(RWL5)=half fall=1 from=$&t_rise7
let t_check = t_rise7 + 1.5e-9
meas tran rwl5_after find v(RWL5) at=$&t_check
let hold_ok = 0
if rwl5_min > high and rwl10_max < low and rwl5_after < low
  let hold_ok = 1
end
if t_rwl15 < t_rise2 or t_rwl5_off < t_rise7
  let failed = 1
end
let rwl5_release_ns = (t_rwl5_off - t_rise7)*1e9

* address to settled decode, less the clock path
let t_a0 = -1
let t_clk7 = -1
let t_dec10 = -1
let t_dec5 = -1
meas tran t_a0 when v(A0)=half fall=3
meas tran t_clk7 when v(CLK)=half rise=7
meas tran t_dec10 when v(xdec.xrow10.dec)=high rise=1
meas tran t_dec5 when v(xdec.xrow5.dec)=low fall=1
if t_a0 < 0 or t_clk7 < 0 or t_dec10 < 0 or t_dec5 < 0
  let failed = 1
end
let a_to_dec = t_dec10 - t_a0
if t_dec5 - t_a0 > a_to_dec
  let a_to_dec = t_dec5 - t_a0
end
let a_setup_ns = (a_to_dec - (t_clk7 - t_rise7))*1e9
let a_after_fall_ns = (t_a0 - t_fall6)*1e9

* RE low after row 10 was held
let t_off = t_rise8 + 2e-9
let t_end = t_rise8 + 5e-9
let others_max = 0
let peak = 9
foreach row 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15
  let peak = 9
  meas tran peak max v(RWL$row) from=$&t_rise8 to=81.5n
  if peak > others_max
    let others_max = peak
  end
end
let rwl10_late = 9
meas tran rwl10_late max v(RWL10) from=$&t_off to=81.5n
let hold_max = 0
let peak = 9
meas tran peak max v(xdec.xrow0.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow1.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow2.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow3.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow4.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow5.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow6.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow7.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow8.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow9.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow10.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow11.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow12.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow13.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow14.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let peak = 9
meas tran peak max v(xdec.xrow15.hold) from=$&t_end to=81.5n
if peak > hold_max
  let hold_max = peak
end
let re_low_ok = 0
if others_max < low and rwl10_late < low and hold_max < low
  let re_low_ok = 1
end

* energy per cycle, rows 0 and 15 alternating
let charge = 0
meas tran charge integ i(vdec) from=20n to=40n
if charge >= 0
  let failed = 1
end
let energy_pj = -charge*vsup/2*1e12

if failed > 0
  echo measure_failed = 1
end
echo clk_to_rwl_ns = $&clk_to_rwl_ns
echo hold_ok = $&hold_ok
let rwl5_min_frac = rwl5_min/vsup
let rwl10_max_frac = rwl10_max/vsup
echo rwl5_min_frac = $&rwl5_min_frac
echo rwl10_max_frac = $&rwl10_max_frac
echo rwl5_release_ns = $&rwl5_release_ns
echo a_after_fall_ns = $&a_after_fall_ns
echo a_setup_ns = $&a_setup_ns
echo re_low_ok = $&re_low_ok
echo energy_pj = $&energy_pj
rusage all
.endc
