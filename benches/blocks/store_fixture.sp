.param tso=7n
.param tsf=15.8n

* SUPPLIES
vdd vdd 0 {vdd}
vst vdds 0 {vdd}

* CLOCK
vclk clkin 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclk clkin clk clkb vdd 0 clkbuf

* SENSE OUTPUT
* Reads: 0-read, 1-read, 0-read whose SO rises 0.3 ns after its rising edge, late discharge,
* squashed read. SO falls 0.8 ns after a rising edge, about where the released precharge pulls it
* down at ss.
vso soin 0 pwl(0 0 {tso} 0 {tso+30p} {vdd} {tsf} {vdd} {tsf+30p} 0 25.3n 0 25.33n {vdd} 35.8n {vdd} 35.83n 0
+ 41.5n 0 41.53n {vdd} 55.8n {vdd} 55.83n 0)
xso so soin vdd 0 sg13g2_buf_1

* STORE AND LOADS
xs clk clkb so pcb hold dout err vdds 0 store
xpre pcbload pcb vdd vdd sg13_lv_pmos w=3u l=0.13u
xhold holdload hold 0 0 sg13_lv_nmos w=0.8u l=0.13u
xdl doutl dout vdd 0 sg13g2_inv_1
xel errl err vdd 0 sg13g2_inv_1

* First rail to fire, for the resolution time
erails rails 0 vol='v(xs.md)+v(xs.mn)'

* Not discharged, no error, in the low half before the first read.
.ic v(xs.sd)={vdd} v(xs.sn)=0 v(xs.md)=0 v(xs.mn)={vdd} v(pcb)={vdd} v(xs.f)=0 v(err)=0
