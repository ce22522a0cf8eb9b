bias_loop: loop gain of every feedback amplifier, the replica-bias amplifier and the pump buffer
.include $ROOT/circuits/vco.sp

* The loop is opened between the replica output and the amplifier input with
* a large inductor and a large capacitor, so DC stays closed and AC sees
* the injected signal alone. The gain is T = -v(rep)/v(sense).
Vdda VDDA 0 {vdd}
Vset VCTRL 0 1.0
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0

Xcore VDDA 0 VCTRL VBN VBP HOLD REP SENSE bias_gen
Lbreak REP SENSE 1G
Cinject SENSE INJECT 1
Vinject INJECT 0 dc 0 ac 1

* full VBN load: the ring, the converter, the pump under test and the proportional
* pump with every leg on, its output held mid-window
Xring VDDA 0 VBN VBP OUTP OUTN vco
.ic v(outp)={vdd} v(outn)={vdd-0.6}
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Vlegs legs 0 {vdd}
Xprop VDDA 0 up upb dn dnb VBN legs legs legs prop_out cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3
Vprop_out prop_out 0 0.9

* pump under test on the same VBN, OUT driven over the window; its replica
* buffer follows OUT, so the loop gain is T/(1-T) of the gain T from OUT to
* the replica node
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp VDDA 0 up upb dn dnb VBN 0 0 0 out cp ratio=0.19
Vout out 0 dc 0.9 ac 0

.control
set num_threads=1
setplot const
let points = 13
let vset = vector(points)*0.1 + 0.4
let vset[0] = 0.45
let vset[12] = 1.6
let worst = 1000
let ugbmin = 1e12
let used = 0

* A point counts where the loop regulates (the replica sits on VCTRL) and the
* floor clamp is off, so points past the current ceiling or the floor, which
* VCTRL can't reach in the loop, are skipped.
let k = 0
while k < points
  let vs = vset[k]
  alter Vset dc = $&vs
  op
  let error = abs(v(rep) - v(vctrl))
  let clamp = v(xcore.flr)/v(vdda)
  set err_var = "$&error"
  set clamp_var = "$&clamp"
  setplot const
  let err_now = $err_var
  let clamp_now = $clamp_var
  destroy all
  if err_now < 0.05 & clamp_now < 0.5
    ac dec 40 10k 10g
    let gain = -v(rep)/v(sense)
    let mag = db(gain)
    let phase = 180/pi*cph(gain)
    let ugb = -1
    let phu = 0
    meas ac ugb when mag=0 fall=1
    meas ac phu find phase at=ugb
    let margin = 180 + phu
    set ugb_var = "$&ugb"
    set pm_var = "$&margin"
    setplot const
    let ugb_now = $ugb_var
    let pm_now = $pm_var
    if ugb_now > 0
      let used = used + 1
      if pm_now < worst
        let worst = pm_now
      end
      if ugb_now < ugbmin
        let ugbmin = ugb_now
      end
    end
    let ugb_mhz = ugb_now/1e6
    echo "point vctrl=$&vs ugb_mhz=$&ugb_mhz pm_deg=$&pm_now"
    destroy all
  else
    echo "point vctrl=$&vs skipped, replica error $&err_now V, floor sense $&clamp_now of VDDA"
  end
  let k = k + 1
end

set bias_worst = "$&worst"
set bias_ugb = "$&ugbmin"
set bias_used = "$&used"

* pump replica buffer, bias loop closed again, over the control voltages of
* 340, 300 and 200 MHz at this corner
* The search runs transients, so the loop break is shorted for it: a 1 GH
* inductor and a 1 F capacitor make every time step stiff.
alter vinject ac=0
alter lbreak = 1e-12
alter cinject = 1e-18
set window = ( )
set v300 = 0
foreach target 340 300 200
  source $ROOT/benches/lib/ring_search.ctl
  echo "window: $found_mhz MHz at vctrl $found V"
  set window = ( $window $found )
  if $target eq 300
    set v300 = $found
  end
end
alter lbreak = 1e9
alter cinject = 1

* bias amplifier crossover at the 300 MHz point, which sets the ripple rejection
alter vset dc=$v300
alter vinject ac=1
alter vout dc=$v300
ac dec 40 10k 10g
let gain = -v(rep)/v(sense)
let mag = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugb300 when mag=0 fall=1
meas ac phu300 find phase at=ugb300
let ugb_300_mhz = ugb300/1e6
let pm_300_deg = 180 + phu300
echo "ugb_300_mhz = $&ugb_300_mhz"
echo "pm_300_deg = $&pm_300_deg"
alter vinject ac=0
op
let supply = v(vdda)
set supply = "$&supply"

* The follower feeds its output straight back, so the loop gain is T/(1-T) of the closed-loop
* gain T from OUT to the replica node, with every load in place.
set margins = ( )
set ugbs = ( )
foreach vo $window
  alter vout dc=$vo
  alter vout ac=1
  alter vinject ac=0
  alter vset dc=$vo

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

* worst over both loops; a point with no crossing leaves a stale meas, so
* count the good ones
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
let bias_pm = $bias_worst
let bias_ugb_mhz = $bias_ugb/1e6
echo "bias amplifier: worst margin $&bias_pm deg, lowest crossover $&bias_ugb_mhz MHz"
echo "pump buffer: worst margin $&worst_pm deg, lowest crossover $&least_ugb MHz"
if count eq 3 & worst_pm lt 180 & least_ugb gt 0 & $bias_used ge 2
  let phase_margin_deg = min(worst_pm, bias_pm)
  let ugb_mhz = min(least_ugb, bias_ugb_mhz)
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugb_mhz = $&ugb_mhz"
end
.endc
.end
