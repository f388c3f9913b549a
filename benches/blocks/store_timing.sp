store timing bench: latest SO that still gives M_D, M's resolution at its aperture, latest SO that still raises ERR
.include ../../spice/store.sp
.include store_fixture.sp

.control
save v(clk) v(so) v(vdd)
tran 5p 58n 0 20p
let half = v(vdd)[0]/2
set half = "$&half"

* EDGES OF THE FIRST RUN
let tf1 = -1
let tso1 = -1
let tr2 = -1
meas tran tf1 when v(clk)=$half fall=1
meas tran tso1 when v(so)=$half rise=1
meas tran tr2 when v(clk)=$half rise=2
set tr2 = "$&tr2"

* SO EDGE 5 PS BEFORE THE FALLING EDGE
let dso = tso1 - 7.015n
let tsor = tf1 - 5p - dso - 15p
set tsor = "$&tsor"
set dso = "$&dso"
set tf1 = "$&tf1"
alterparam tso = $tsor
reset
save v(clk) v(so) v(rails)
tran 2p 12n 0 10p
let tf = -1
let ts = -1
let trail = -1
meas tran tf when v(clk)=$half fall=1
meas tran ts when v(so)=$half rise=1
meas tran trail when v(rails)=$half rise=1 from=9n
let resolve_ps = (trail - tf)*1e12
let so_lead_ps = (tf - ts)*1e12
echo "resolve_ps = $&resolve_ps"
echo "resolve_so_lead_ps = $&so_lead_ps"

* LATEST SO RISE THAT STILL GIVES M_D
* Bisection on the lead of SO over the falling edge, both at the store's pins.
set lo = -300
set hi = 200
repeat 11
  let lead = ($lo + $hi)/2
  set lead = "$&lead"
  let tsob = $tf1 - lead*1p - $dso - 15p
  set tsob = "$&tsob"
  alterparam tso = $tsob
  reset
  save v(xs.md)
  tran 2p 12n 0 10p
  let mdend = v(xs.md)[length(v(xs.md))-1]
  if mdend gt $half
    set hi = $lead
  else
    set lo = $lead
  end
end
echo "store_setup_ps = $hi"

* RESOLUTION AT THE APERTURE
* Both ends of the final bracket, 0.25 ps apart, with the slower one taken. A read that has not
* resolved by the end of the low half counts as the whole half.
set tres = 0
foreach lead $lo $hi
  let tsob = $tf1 - $lead*1p - $dso - 15p
  set tsob = "$&tsob"
  alterparam tso = $tsob
  reset
  save v(clk) v(rails)
  tran 2p 14.9n 0 10p
  let tf = -1
  let trail = 14.9n
  meas tran tf when v(clk)=$half fall=1
  meas tran trail when v(rails)=$half rise=1 from=9n
  let tnew = (trail - tf)*1e12
  let tmax = tnew
  if $tres gt tnew
    let tmax = $tres
  end
  set tres = "$&tmax"
end
echo "resolve_aperture_ps = $tres"

* LATEST SO RISE THAT STILL RAISES ERR
* Read 1 decides M_N, then SO rises near the rising edge that closes its window. The figure is
* the SO edge after the CLK edge, both at the store's pins.
alterparam tsf = 19.5n
set lo = -200
set hi = 800
repeat 11
  let late = ($lo + $hi)/2
  set late = "$&late"
  let tsow = $tr2 + late*1p - $dso - 15p
  set tsow = "$&tsow"
  alterparam tso = $tsow
  reset
  save v(err)
  tran 2p 19.9n 0 10p
  let errend = v(err)[length(v(err))-1]
  if errend gt $half
    set lo = $late
  else
    set hi = $late
  end
end
echo "err_window_ps = $lo"
rusage all
.endc
