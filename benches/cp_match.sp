cp_match: pump up/down current mismatch before trim at the control voltage of 300 MHz
.include $ROOT/circuits/vco.sp

* supplies
Vdda vdda 0 {vdd}

* bias generator and ring on a forced control voltage
Vctrl vctrl 0 1.0
Vhold hold 0 0
Xbias vdda 0 vctrl vbn vbp hold rep rep bias_gen
Vring vring 0 {vdd}
Xring vring 0 vbn vbp outp outn vco

* switch drive, set from the control section
Vup up 0 0
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 0

* integrating pump on its own supply, output held at the control voltage
Vboost boost 0 0
Vleg leg0 0 {vdd}
Vpump vpump 0 {vdd}
Xcp vpump 0 up upb dn dnb vbn boost 0 0 out cp ratio=0.19
Vout out 0 1.0

* proportional pump on the same VBN, also on its own supply
Vpump_prop vpump_prop 0 {vdd}
Xcp_prop vpump_prop 0 up upb dn dnb vbn leg0 0 0 out_prop cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3
Vout_prop out_prop 0 1.0

* kick the ring out of its balanced point
.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
op
let supply = v(vdda)
set supply = "$&supply"

* first guess of the 300 MHz point by corner (the drawn core's), one step on a
* typical Kvco of -800 MHz/V, then a secant search on short runs until it is
* within 0.1 MHz
set v1 = 0.975
if $supply lt 1.7
  set v1 = 0.541
end
if $supply gt 1.9
  set v1 = 1.47
end
let upper_v = supply - 0.3
set upper = "$&upper_v"
set v0 = 0
set f0 = 0
set step = 0
set found = 0
set error = 1e12
save outp outn i(vout) i(vout_prop) i(vring) i(vpump) i(vpump_prop)
set id = 0
repeat 4
  alter vctrl dc=$v1
  tran 20p 40n
  let ring = v(outp) - v(outn)
  let t_first = 0
  let t_last = 0
  meas tran t_first when ring=0 rise=2 td=12n
  meas tran t_last when ring=0 rise=8 td=12n
  let frequency = 0
  if t_last gt t_first
    let frequency = 6/(t_last - t_first)
  end
  set f1 = "$&frequency"
  echo "search: vctrl $v1 V gives $f1 Hz"
  meas tran ring_current avg i(vring) from=20n to=40n
  let miss = abs(frequency - 300e6)
  if miss lt $error
    set error = "$&miss"
    set found = $v1
    let tail = -ring_current/4*1e6
    set id = "$&tail"
  end
  if miss lt 100e3
    break
  end
  let next = $v1 - 0.05
  if $step eq 0 & $f1 gt 0
    let next = $v1 + (300e6 - $f1)/(-800e6)
  end
  if $step gt 0
    let dv = $v1 - $v0
    let next = $v1
    if abs(dv) gt 1e-4
      let slope = ($f1 - $f0)/dv
      if slope lt 0
        let next = $v1 + (300e6 - $f1)/slope
      end
    end
  end
  if next lt 0.4
    let next = 0.4
  end
  if next gt $upper
    let next = $upper
  end
  set v0 = $v1
  set f0 = $f1
  set v1 = "$&next"
  set step = 1
end

* pump currents at the 300 MHz point and at the window ends
set ups = ( )
set dns = ( )
set prop_ups = ( )
set prop_dns = ( )
alter vctrl dc=$found
foreach vo $found 0.45 1.6
  alter vout dc=$vo
  alter vout_prop dc=$vo

* UP asserted, sink into OUT
  alter vup dc=$supply
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$supply
  op
  let current = -i(vout)*1e6
  set ups = ( $ups "$&current" )
  let current = -i(vout_prop)*1e6
  set prop_ups = ( $prop_ups "$&current" )

* DN asserted, source out of OUT
  alter vup dc=0
  alter vupb dc=$supply
  alter vdn dc=$supply
  alter vdnb dc=0
  op
  let current = i(vout)*1e6
  set dns = ( $dns "$&current" )
  let current = i(vout_prop)*1e6
  set prop_dns = ( $prop_dns "$&current" )
end

* boosted integrating pump at the 300 MHz point
alter vout dc=$found
alter vout_prop dc=$found
alter vboost dc=$supply
alter vup dc=$supply
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$supply
op
let current = -i(vout)*1e6
set boost_up = "$&current"
alter vup dc=0
alter vupb dc=$supply
alter vdn dc=$supply
alter vdnb dc=0
op
let current = i(vout)*1e6
set boost_dn = "$&current"
alter vboost dc=0

* idle, both switches on the replica: supply current and leakage into OUT
alter vdn dc=0
alter vdnb dc=$supply
op
let current = -i(vpump)*1e6
set idle = "$&current"
let current = -i(vpump_prop)*1e6
set idle_prop = "$&current"
let current = i(vout)*1e9
set leak = "$&current"
alter vout dc=1.6
op
let current = i(vout)*1e9
set leak_top = "$&current"

let i_up = vector(3)
let i_dn = vector(3)
let i_up[0] = $ups[1]
let i_up[1] = $ups[2]
let i_up[2] = $ups[3]
let i_dn[0] = $dns[1]
let i_dn[1] = $dns[2]
let i_dn[2] = $dns[3]
let mismatch = 200*(i_up - i_dn)/(i_up + i_dn)
let i_up_ua = i_up[0]
let i_dn_ua = i_dn[0]
let mismatch_pct = mismatch[0]
let mismatch_low_pct = mismatch[1]
let mismatch_high_pct = mismatch[2]
let i_prop_up_ua = $prop_ups[1]
let i_prop_dn_ua = $prop_dns[1]
let prop_mismatch_pct = 200*(i_prop_up_ua - i_prop_dn_ua)/(i_prop_up_ua + i_prop_dn_ua)
let i_boost_up_ua = $boost_up
let i_boost_dn_ua = $boost_dn
let boost_gain = (i_boost_up_ua + i_boost_dn_ua)/(i_up_ua + i_dn_ua)
let id_ua = $id
let ratio_int = (i_up_ua + i_dn_ua)/(2*id_ua)
let ratio_prop = (i_prop_up_ua + i_prop_dn_ua)/(2*id_ua)
let idle_ua = $idle
let idle_prop_ua = $idle_prop
let leak_out_na = $leak
let leak_top_na = $leak_top
let miss_mhz = $error/1e6
let alive = 0.05*id_ua

* print nothing unless the search got within 3 MHz of 300 MHz and both pumps carry current
if miss_mhz lt 3 & i_up_ua gt alive & i_dn_ua gt alive & i_prop_up_ua gt alive & i_prop_dn_ua gt alive
  echo "vctrl_v = $found"
  echo "id_ua = $&id_ua"
  echo "i_up_ua = $&i_up_ua"
  echo "i_dn_ua = $&i_dn_ua"
  echo "mismatch_pct = $&mismatch_pct"
  echo "mismatch_low_pct = $&mismatch_low_pct"
  echo "mismatch_high_pct = $&mismatch_high_pct"
  echo "i_prop_up_ua = $&i_prop_up_ua"
  echo "i_prop_dn_ua = $&i_prop_dn_ua"
  echo "prop_mismatch_pct = $&prop_mismatch_pct"
  echo "i_boost_up_ua = $&i_boost_up_ua"
  echo "i_boost_dn_ua = $&i_boost_dn_ua"
  echo "boost_gain = $&boost_gain"
  echo "ratio_int = $&ratio_int"
  echo "ratio_prop = $&ratio_prop"
  echo "idle_ua = $&idle_ua"
  echo "idle_prop_ua = $&idle_prop_ua"
  echo "leak_out_na = $&leak_out_na"
  echo "leak_top_na = $&leak_top_na"
end
.endc
.end
