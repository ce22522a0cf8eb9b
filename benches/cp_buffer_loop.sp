cp_buffer_loop: loop gain of the pump replica buffer over the control window

* supplies
Vdda vdda 0 {vdd}

* stand-in bias, a copy of the delay-cell tail fed at I_D
Ibias vdda vbn 40u
Xtail vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* switch drive, set from the control section
Vup up 0 0
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 0

* pump with OUT driven; the buffer follows OUT on the replica node
Xcp vdda 0 up upb dn dnb vbn out cp
Vout out 0 dc 0.9 ac 1

.control
set num_threads=1
op
let supply = v(vdda)
let top = supply - 0.4
set supply = "$&supply"

* OUT = 1.6 V is only reached at ff, so the top point stays 0.4 V below VDDA
set top = "$&top"
if $top gt 1.6
  set top = 1.6
end

* The follower feeds its output straight back, so the loop gain is T/(1-T) of the closed-loop
* gain T from OUT to the replica node, with every load in place.
set margins = ( )
set ugbs = ( )
foreach vo 0.45 1.0 $top
  alter vout dc=$vo
  alter vout ac=1

* both switches on the replica, the state between pulses
  alter vup dc=0
  alter vupb dc=$supply
  alter vdn dc=0
  alter vdnb dc=$supply
  ac dec 40 10k 10g
  let gain = v(xcp.rep)/(1 - v(xcp.rep))
  let gain_db = db(gain)
  let gain_deg = 180/pi*cph(gain)
  let dc_db = gain_db[0]
  meas ac ugb when gain_db=0 fall=1
  meas ac phase_at find gain_deg at=ugb
  let pm = 180 + phase_at
  let ugb_mhz = ugb/1e6
  echo "point out=$vo idle: dc_gain_db $&dc_db, ugb_mhz $&ugb_mhz, pm_deg $&pm"
  set margins = ( $margins "$&pm" )
  set ugbs = ( $ugbs "$&ugb_mhz" )

* UP or DN held: the whole other current lands on the replica node, which the buffer can only
* hold near mid-window; shown for reference, because pulses in lock are far shorter than 1/ugb
  alter vup dc=$supply
  alter vupb dc=0
  ac dec 10 10k 10k
  let held = db(v(xcp.rep)/(1 - v(xcp.rep)))
  let held_db = held
  echo "point out=$vo up held: dc_gain_db $&held_db"
  alter vup dc=0
  alter vupb dc=$supply
  alter vdn dc=$supply
  alter vdnb dc=0
  ac dec 10 10k 10k
  let held = db(v(xcp.rep)/(1 - v(xcp.rep)))
  let held_db = held
  echo "point out=$vo dn held: dc_gain_db $&held_db"
end

* worst over the window; a point with no crossing leaves a stale meas, so count the good ones
let count = 0
let worst_pm = 1000
let least_ugb = 1e6
foreach value $margins
  if $value lt worst_pm
    let worst_pm = $value
  end
  let count = count + 1
end
foreach value $ugbs
  if $value lt least_ugb
    let least_ugb = $value
  end
end
if count eq 3 & worst_pm lt 180 & least_ugb gt 0
  echo "phase_margin_deg = $&worst_pm"
  echo "ugb_mhz = $&least_ugb"
end
.endc
.end
