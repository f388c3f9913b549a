colcore read bench: a 0-read and a 1-read through the drawn core, wordlines driven by the bench
.include ../../spice/cell8t.sp
.include ../../spice/precharge.sp
.include ../../spice/sense.sp
.include ../../spice/store.sp
.include ../../spice/colcore.sp

vdd vdd 0 {vdd}

* STIMULUS
* CLK starts high so that the sample latch begins in reset. Row 0 is written 0 and row 1 is
* written 1 in the first cycle, then row 0 is read at 10 ns and row 1 at 20 ns.
vclk  clkin 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vwwl0 wwl0 0 pwl(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)
vwwl1 wwl1 0 pwl(0 0 2.5n 0 2.55n {vdd} 4n {vdd} 4.05n 0)
vwbl  wbl  0 pwl(0 0 2.3n 0 2.35n {vdd})
vwblb wblb 0 pwl(0 {vdd} 2.3n {vdd} 2.35n 0 4.5n 0 4.55n {vdd})
vrwl0 rwl0 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
vrwl1 rwl1 0 pwl(0 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)

* CLOCK PHASES
* CLKB is one inverter from clkin and CLK two, so CLKB leads CLK as it does in the array.
xclkn clkn clkin vdd 0 sg13g2_inv_2
xclk  clk  clkn  vdd 0 sg13g2_inv_4
xclkb clkb clkin vdd 0 sg13g2_inv_4

* CORE
xdut rbl rwl0 rwl1 wwl0 wwl1 wbl wblb clk clkb so dout err vdd 0 colcore
xldout doutl dout vdd 0 sg13g2_inv_1
xlerr  errl  err  vdd 0 sg13g2_inv_1

.ic v(rbl)={vdd} v(so)=0

.control
save v(vdd) v(clk) v(clkb) v(rwl0) v(rwl1) v(rbl) v(so) v(dout) v(err)
tran 5p 35n
let half = v(vdd)[0]/2
set half = "$&half"

* ROW 0 HOLDS 0, SO RISES
let trwl = -1
let tso = -1
meas tran trwl when v(rwl0)=$half rise=1
meas tran tso when v(so)=$half rise=1 from=10n
let rwl_to_so_ns = (tso - trwl)*1e9
echo "rwl_to_so_ns = $&rwl_to_so_ns"

* DOUT AND ERR AFTER EACH CAPTURE
* The read of row 0 is captured at 20 ns (DOUT 0), the read of row 1 at 30 ns (DOUT 1). ERR
* stays low for both.
let d0 = -1
let e0 = -1
let d1 = -1
let e1 = -1
meas tran d0 find v(dout) at=24n
meas tran e0 find v(err) at=24n
meas tran d1 find v(dout) at=34n
meas tran e1 find v(err) at=34n
let read_errors = (d0 gt $half) + (e0 gt $half) + (d1 lt $half) + (e1 gt $half)
echo "read_errors = $&read_errors"
rusage all
.endc
.end
