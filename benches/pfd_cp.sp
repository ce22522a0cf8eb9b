pfd_cp: phase detector into one pump, charge against phase error

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* stand-in bias, a copy of the delay-cell tail fed at I_D
Ibias vdda vbn 40u
Xtail vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* reference at 100 MHz to keep the run short, feedback slipping 25 ps a cycle from -300 ps
Vref_src ref_src 0 PULSE(0 {vddd} 5n 200p 200p 4.8n 10n)
Rref ref_src ref_in 50
Xref_buf ref_in 0 0 vddd vddd fref sky130_fd_sc_hd__buf_2
Vfb_src fb_src 0 PULSE(0 {vddd} 4.7n 200p 200p 1.1n 10.025n)
Rfb fb_src fb_in 50
Xfb_buf fb_in 0 0 vddd vddd ffb sky130_fd_sc_hd__buf_2

* hold for the first two cycles
Vhold_src hold_src 0 PWL(0 {vddd} 21n {vddd} 21.2n 0)
Rhold hold_src hold_in 50
Xhold_buf hold_in 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

* detector and the measured integrating pump, output held at mid-supply
Xpfd vdda 0 fref ffb hold up upb dn dnb pfd
Xcp vdda 0 up upb dn dnb vbn 0 0 0 out cp ratio=0.19
Vout out 0 {vdd/2}

* the proportional pump loads the detector as in the loop
Xcp_load vdda 0 up upb dn dnb vbn held_high 0 0 load_out cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3
Vload load_out 0 {vdd/2}

* boost step on two more integrating pumps, one with UP held and one with DN held
Vhigh held_high 0 {vdd}
Vboost boost 0 PWL(0 0 240n 0 240.2n {vdd} 400n {vdd} 400.2n 0)
Xcp_sink vdda 0 held_high 0 0 held_high vbn boost 0 0 sink_out cp ratio=0.19
Vsink sink_out 0 {vdd/2}
Xcp_source vdda 0 0 held_high held_high 0 vbn boost 0 0 source_out cp ratio=0.19
Vsource source_out 0 {vdd/2}

.control
set num_threads=1
save v(fref) v(ffb) v(up) v(upb) v(dn) v(dnb) i(vout) v(vdda) i(vsink) i(vsource)
* At the default tolerances the charge per cycle scatters by about 0.3 fC, which hides the slope near zero.
option reltol=1e-4 abstol=1e-13 chgtol=1e-17
tran 20p 502n
let half = v(vdda)[0]/2
set half = "$&half"

* hold clears both outputs
meas tran hold_up_max max v(up) from=6n to=20n
meas tran hold_dn_max max v(dn) from=6n to=20n

* charge into OUT and phase error, cycle by cycle
let ncyc = 21
let phase = vector(ncyc)
let charge = vector(ncyc)
let k = 0
while k lt ncyc
  let tstart = 24n + k*10n
  let tstop = tstart + 8n
  set tstart = "$&tstart"
  set tstop = "$&tstop"
  meas tran t_ref when v(fref)=$half rise=1 td=$tstart
  meas tran t_fb when v(ffb)=$half rise=1 td=$tstart
  meas tran q_cyc integ i(vout) from=$tstart to=$tstop
  let phase[k] = (t_fb - t_ref)*1e12
  let charge[k] = q_cyc*1e15
  let k = k + 1
end
print phase charge

* reset pulse and skews at zero phase, cycle 13
let t0 = 24n + 10*10n
set t0 = "$&t0"
meas tran up_rise when v(up)=$half rise=1 td=$t0
meas tran up_fall when v(up)=$half fall=1 td=$t0
meas tran dn_rise when v(dn)=$half rise=1 td=$t0
meas tran upb_fall when v(upb)=$half fall=1 td=$t0
meas tran dnb_fall when v(dnb)=$half fall=1 td=$t0
let reset_pulse = (up_fall - up_rise)*1e12
let up_dn_skew = (up_rise - dn_rise)*1e12
let up_upb_skew = (up_rise - upb_fall)*1e12
let dn_dnb_skew = (dn_rise - dnb_fall)*1e12

* slope near zero and over the wider range, least squares
let near = abs(phase) lt 60
let wide = abs(phase) gt 90
let xm = mean(near*phase)/mean(near)
let ym = mean(near*charge)/mean(near)
let slope_near = mean(near*(phase-xm)*(charge-ym))/mean(near*(phase-xm)^2)
let xw = mean(wide*phase)/mean(wide)
let yw = mean(wide*charge)/mean(wide)
let slope_wide = mean(wide*(phase-xw)*(charge-yw))/mean(wide*(phase-xw)^2)
let offset_fc = ym - slope_near*xm
let offset_ps = -offset_fc/slope_near

* charge in fC over phase in ps is mA; printed as a pump current in uA
let slope_ua = -slope_wide*1000
let slope_near_ua = -slope_near*1000
let dead_zone_ratio = slope_near/slope_wide
let q_lead = charge[ncyc-3]
let q_lag = charge[2]

* boost step: error 100 ns after each BOOST edge against the settled current
meas tran sink_normal avg i(vsink) from=200n to=240n
meas tran sink_boosted avg i(vsink) from=380n to=400n
meas tran sink_on find i(vsink) at=340n
meas tran sink_off find i(vsink) at=500n
meas tran source_normal avg i(vsource) from=200n to=240n
meas tran source_boosted avg i(vsource) from=380n to=400n
meas tran source_on find i(vsource) at=340n
meas tran source_off find i(vsource) at=500n
let boost_gain_up = sink_boosted/sink_normal
let boost_gain_dn = source_boosted/source_normal
let settle_errors = vector(4)
let settle_errors[0] = abs(sink_on/sink_boosted - 1)
let settle_errors[1] = abs(sink_off/sink_normal - 1)
let settle_errors[2] = abs(source_on/source_boosted - 1)
let settle_errors[3] = abs(source_off/source_normal - 1)
let boost_settle_pct = 100*vecmax(settle_errors)
echo "boost_gain_up = $&boost_gain_up"
echo "boost_gain_dn = $&boost_gain_dn"
echo "boost_settle_pct = $&boost_settle_pct"

if hold_up_max lt 0.1 & hold_dn_max lt 0.1
  echo "hold_clear = 1"
else
  echo "hold_clear = 0"
end
if q_lead lt 0 & q_lag gt 0 & reset_pulse gt 50 & reset_pulse lt 1000
  echo "polarity_ok = 1"
  echo "reset_pulse_ps = $&reset_pulse"
  echo "up_dn_skew_ps = $&up_dn_skew"
  echo "up_upb_skew_ps = $&up_upb_skew"
  echo "dn_dnb_skew_ps = $&dn_dnb_skew"
  echo "charge_slope_ua = $&slope_ua"
  echo "charge_slope_near_ua = $&slope_near_ua"
  echo "dead_zone_ratio = $&dead_zone_ratio"
  echo "zero_charge_phase_ps = $&offset_ps"
else
  echo "polarity_ok = 0"
end
.endc
.end
