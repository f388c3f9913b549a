store bench: main sample, precharge gate, timing record and output flops
.include ../../spice/store.sp
.include store_fixture.sp

.control
save v(clk) v(so) v(xs.sod) v(xs.md) v(xs.mn) v(xs.f) v(xs.fclk) v(pcb) v(dout) v(err) v(vdd) i(vst)
tran 5p 58n 0 20p
let half = v(vdd)[0]/2
let vsup = v(vdd)[0]
set half = "$&half"
let lo10 = 0.1*vsup
let hi90 = 0.9*vsup
set lo10 = "$&lo10"
set hi90 = "$&hi90"

* READ 1, SO HIGH BEFORE THE FALLING EDGE
let tf1 = -1
let tso1 = -1
meas tran tf1 when v(clk)=$half fall=1
meas tran tso1 when v(so)=$half rise=1
let mdmax = -1
let f1 = -1
let d1 = -1
let e1 = -1
meas tran mdmax max v(xs.md) from=10n to=15n
meas tran f1 find v(xs.f) at=14.9n
meas tran d1 find v(dout) at=19.9n
meas tran e1 find v(err) at=19.9n
let read1_ok = (mdmax gt half) and (f1 gt half) and (d1 lt half) and (e1 lt half)
echo "read1_ok = $&read1_ok"

* TIMING RECORD DELAY
* Falling edge to the record flop's clock, and to a firm md (0.8 VDD) for a clean SO.
let tfclk = -1
let tmd = -1
let hi80 = 0.8*vsup
set hi80 = "$&hi80"
meas tran tfclk when v(xs.fclk)=$half rise=1 from=9n
meas tran tmd when v(xs.md)=$hi80 rise=1 from=9n
let delta_ns = (tfclk - tf1)*1e9
let md_firm_ns = (tmd - tf1)*1e9
echo "delta_ns = $&delta_ns"

* LOOK-BACK DELAY
* SO to M's input at half the supply, on read 1's rising SO.
let tsod = -1
meas tran tsod when v(xs.sod)=$half rise=1
let lookback_ns = (tsod - tso1)*1e9
echo "lookback_ns = $&lookback_ns"
echo "md_firm_ns = $&md_firm_ns"

* READ 2, SO LOW THROUGH THE LOW HALF
let pcbmin2 = -1
let d2 = -1
meas tran pcbmin2 min v(pcb) from=20n to=25n
meas tran d2 find v(dout) at=29.9n
let pcb_pulse_read2 = pcbmin2 lt half
let dout_read2 = d2 gt half
echo "dout_read2 = $&dout_read2"
echo "pcb_pulse_read2 = $&pcb_pulse_read2"

* SO RISING AFTER THE EDGE THAT CLOSES READ 2
let errmax = 2*vsup
meas tran errmax max v(err) from=15n to=45n
let err_false = errmax gt half
echo "err_false = $&err_false"

* READ 4, LATE DISCHARGE
let tr5 = -1
let tr2 = -1
let tr6 = -1
meas tran tr2 when v(clk)=$half rise=2
set tr2 = "$&tr2"
let terr = -1
let errmin = -1
let d4 = -1
meas tran tr5 when v(clk)=$half rise=5
meas tran tr6 when v(clk)=$half rise=6
meas tran terr when v(err)=$half rise=1 from=44n
meas tran errmin min v(err) from=47.5n to=55n
meas tran d4 find v(dout) at=49.9n
let err_late = (errmin gt half) and (terr - tr5 lt 2.5n) and (d4 lt half)
let err_late_delay_ns = (terr - tr5)*1e9
let e6 = -1
meas tran e6 find v(err) at=57.9n
let err_after_squashed = e6 gt half
echo "err_late = $&err_late"
echo "err_late_delay_ns = $&err_late_delay_ns"
echo "err_after_squashed = $&err_after_squashed"

* ERR VALID AFTER THE CLOSING EDGE
* Rising edge to ERR at 90% for the late discharge of read 4, and to ERR at 10% for read 5.
let terr90 = -1
let terr10 = -1
meas tran terr90 when v(err)=$hi90 rise=1 from=44n
meas tran terr10 when v(err)=$lo10 fall=1 from=54n
let ev1 = terr90 - tr5
let ev2 = terr10 - tr6
let evmax = ev1
if ev2 gt ev1
  let evmax = ev2
end
let err_valid_ps = evmax*1e12
echo "err_valid_ps = $&err_valid_ps"

* ENERGY OVER READS 1 AND 2
let q = -1
meas tran q integ i(vst) from=5n to=25n
let energy_pj = -q*vsup/2*1e12
echo "energy_pj = $&energy_pj"

rusage all
.endc
