store timing bench: M's setup and resolution at its aperture, setup of the ERR and DOUT captures
.include ../../spice/store.sp
.include store_fixture.sp

.control
* Values that outlive a run are kept in shell variables, because each tran makes a new plot and
* the vectors of the last one go out of reach.

* EDGES AND THE SO BUFFER'S DELAY
save v(clk) v(so) v(vdd)
tran 5p 16n 0 20p
let vsup = v(vdd)[0]
let half = vsup/2
let hi80 = 0.8*vsup
let lo20 = 0.2*vsup
set half = "$&half"
set hi80 = "$&hi80"
set lo20 = "$&lo20"
let tf1 = -1
let tr2 = -1
let tso1 = -1
meas tran tf1 when v(clk)=$half fall=1
meas tran tr2 when v(clk)=$half rise=2
meas tran tso1 when v(so)=$half rise=1
let dso = tso1 - 7n - 15p
set tf1 = "$&tf1"
set tr2 = "$&tr2"
set dso = "$&dso"

* BISECTIONS
* Search 1 is M (SO ahead of the falling edge that still gives M_D), 2 the ERR capture (SO ahead of
* the closing rising edge that still sets ERR after an M_N decision), 3 the DOUT capture (the same
* SO that still takes DOUT to 0). Leads are in ps, SO and CLK at half the supply at the store's pins.
* The first two runs of each search are its bracket ends. The early end must pass and the late end
* fail, or the search prints no figure, so that a boundary outside the bracket is not reported as one.
foreach search 1 2 3
  if $search eq 1
    set early = 2500
    set late = -500
    set edge = $tf1
    set tend = 14.9n
    alterparam tsf = 15.8n
  else
    set early = 1000
    set late = -1000
    set edge = $tr2
    set tend = 19.9n
    alterparam tsf = 19.5n
  end
  set bracket_ok = 1
  set setup = 0
  set resolve_early = 0
  set resolve_late = 0
  set step = 0
  repeat 16
    let lead = ($early + $late)/2
    if $step eq 0
      let lead = $early
    end
    if $step eq 1
      let lead = $late
    end
    set lead = "$&lead"
    let tsob = $edge - $lead*1p - $dso - 15p
    set tsob = "$&tsob"
    alterparam tso = $tsob
    reset
    save v(clk) v(so) v(rails) v(xs.md) v(err) v(dout)
    tran 2p $tend 0 10p

    * outcome at the end of the low half, where the controller takes DOUT and ERR
    let last = length(v(clk)) - 1
    if $search eq 1
      let pass = v(xs.md)[last] gt $hi80
    end
    if $search eq 2
      let pass = v(err)[last] gt $hi80
    end
    if $search eq 3
      let pass = v(dout)[last] lt $lo20
    end

    * lead as simulated, and M's first rail at half the supply (the whole low half if none)
    let tedge = -1
    let tcross = -1
    meas tran tcross when v(so)=$half rise=1
    if $search eq 1
      meas tran tedge when v(clk)=$half fall=1
    else
      meas tran tedge when v(clk)=$half rise=2
    end
    let resolve = 14.9n - tedge
    if $search eq 1
      let rmax = 0
      meas tran rmax max v(rails) from=9n to=14.9n
      if rmax gt $half
        let trail = -1
        meas tran trail when v(rails)=$half rise=1 from=9n
        let resolve = trail - tedge
      end
    end

    if $step lt 2
      let wrong_end = pass ne ($step eq 0)
      if wrong_end
        set bracket_ok = 0
        break
      end
    end
    if pass
      set early = $lead
      let setup = tedge - tcross
      set setup = "$&setup"
      set resolve_early = "$&resolve"
    else
      set late = $lead
      set resolve_late = "$&resolve"
    end
    let step = $step + 1
    set step = "$&step"
  end

  * FIGURES
  if $bracket_ok eq 0
    echo "store timing: search $search has no change of outcome inside its bracket, not measured"
  else
    let setup_ps = $setup*1e12
    if $search eq 1
      let resolve_ps = $resolve_early*1e12
      if $resolve_late gt $resolve_early
        let resolve_ps = $resolve_late*1e12
      end
      echo "m_setup_ps = $&setup_ps"
      echo "m_resolve_aperture_ps = $&resolve_ps"
    end
    if $search eq 2
      echo "err_capture_setup_ps = $&setup_ps"
    end
    if $search eq 3
      echo "dout_capture_setup_ps = $&setup_ps"
    end
  end
end
rusage all
.endc
