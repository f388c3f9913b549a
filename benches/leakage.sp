nowmask array leakage bench
* One column of 16 cells, idle, every cell holding 0 so that each read stack leaks into RBL through its
* access device. The column's current from the cell supply, RBL and the write bitlines is scaled to 16 columns.

* SUPPLY AND IDLE LEVELS
Vdd vdd 0 {vdd}
Vcell vcell 0 {vdd}
Voff off_src 0 0
Von on_src 0 {vdd}
Xbwwl wwl_off off_src vdd 0 sg13g2_buf_1
Xbrwl rwl_off off_src vdd 0 sg13g2_buf_1
Xbrbl rbl_drive on_src vdd 0 sg13g2_buf_1
Xbwbl wbl_drive on_src vdd 0 sg13g2_buf_1
Xbwblb wblb_drive on_src vdd 0 sg13g2_buf_1

* AMMETERS
Vrbl rbl_drive rbl 0
Vwbl wbl_drive wbl 0
Vwblb wblb_drive wblb 0

* COLUMN
xcell0 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell1 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell2 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell3 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell4 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell5 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell6 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell7 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell8 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell9 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell10 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell11 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell12 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell13 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell14 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
xcell15 wwl_off wbl wblb rwl_off rbl vcell 0 cell8t
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}

.tran 50p 20n 0 1n uic
.control
save i(vcell) i(vrbl) i(vwbl) i(vwblb)
run
rusage all
meas tran cell_charge integ i(vcell) from=10n to=20n
meas tran rbl_charge integ i(vrbl) from=10n to=20n
meas tran wbl_charge integ i(vwbl) from=10n to=20n
meas tran wblb_charge integ i(vwblb) from=10n to=20n
let column_ua = (-cell_charge + rbl_charge + wbl_charge + wblb_charge)/10e-9*1e6
let array_leakage_ua = 16*column_ua
echo "column_leakage_ua = $&column_ua"
echo "array_leakage_ua = $&array_leakage_ua"
.endc
.end
