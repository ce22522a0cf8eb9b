vbp_sink: VBP with the proportional pump's largest setting and half as much again held sourcing into it
.include $ROOT/circuits/vco.sp

Vdda VDDA 0 {vdd}

* bias generator, ring and converter at a forced VCTRL, HOLD off
Vset VCTRL 0 1.0
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0
Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xcap VDDA VCTRL VBP loop_cap

* proportional pump with every leg on, as boost sets it for B of 13 and up, UP off
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vleg leg 0 {vdd}
Xcpp VDDA 0 up upb dn dnb VBN leg leg leg pump_out cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3
Vprobe pump_out VBP 0

* the extra half of the pump current, set once the pump current is known
Iextra 0 VBP 0

.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
op
let supply = v(vdda)
set supply = "$&supply"
destroy all
setplot const

* ends of the control window, pump idle
set target = 200
source $ROOT/benches/lib/ring_search.ctl
set vctrl_200 = $found
echo "window end: $found_mhz MHz at vctrl $found V"
set target = 340
source $ROOT/benches/lib/ring_search.ctl
set vctrl_340 = $found
echo "window end: $found_mhz MHz at vctrl $found V"

* DN held on at each end: the pump's current, then VBP and the ring with half as much again
set headroom_list = ""
setplot const
let vbp_headroom_v = 10
let vbp_held_rate_mhz = 1e6
let pump_leg_max_ua = 0
foreach point $vctrl_200 $vctrl_340
  alter vset dc=$point
  alter vdn dc=$supply
  alter vdnb dc=0
  alter iextra dc=0
  op
  let pump = i(vprobe)*1e6
  set pump = "$&pump"
  let extra = $pump * 0.5e-6
  alter iextra dc=$&extra
  tran 10p 200n 100n
  let vbp_end = v(vbp)[length(v(vbp)) - 1]
  set vbp_end = "$&vbp_end"
  let tr_first = 0
  let tr_last = 0
  meas tran tr_first when v(outp)=v(outn) td=150n rise=1
  meas tran tr_last when v(outp)=v(outn) td=150n rise=6
  let rate = 0
  if tr_last > tr_first
    let rate = 5 / (tr_last - tr_first) / 1e6
  end
  set rate = "$&rate"
  echo "vctrl $point V: pump $pump uA, VBP $vbp_end V with 1.5 times it, ring $rate MHz"
  setplot const
  if $supply - $vbp_end < vbp_headroom_v
    let vbp_headroom_v = $supply - $vbp_end
  end
  if $rate < vbp_held_rate_mhz
    let vbp_held_rate_mhz = $rate
  end
  if $pump > pump_leg_max_ua
    let pump_leg_max_ua = $pump
  end
  alter vdn dc=0
  alter vdnb dc=$supply
  destroy all
end

let vctrl_200_v = $vctrl_200
let vctrl_340_v = $vctrl_340
print vctrl_200_v
print vctrl_340_v
print pump_leg_max_ua
print vbp_headroom_v
print vbp_held_rate_mhz
.endc
.end
