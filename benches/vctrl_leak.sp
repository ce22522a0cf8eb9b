vctrl_leak: DC current into VCTRL with the loop idle at the control voltage of 300 MHz
.include $ROOT/circuits/vco.sp

Vdda VDDA 0 {vdd}

* every block that touches VCTRL, HOLD off, both pumps steering into their replicas
Vset VCTRL 0 1.0
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0
Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xcap VDDA VCTRL VBP loop_cap

Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vboost boost 0 0
Vleg leg0 0 {vdd}
Xcpi VDDA 0 up upb dn dnb VBN boost 0 0 VCTRL cp ratio=0.19
Xcpp VDDA 0 up upb dn dnb VBN leg0 0 0 VBP cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3

.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
setplot const
set target = 300
source $ROOT/benches/lib/ring_search.ctl
echo "window: $found_mhz MHz at vctrl $found V"
alter vset dc=$found
op
let supply = v(vdda)
set supply = "$&supply"
let leak = -i(vset)*1e9
set leak = "$&leak"

* integrating pump current at the same point, UP on
alter vup dc=$supply
alter vupb dc=0
op
let pump = abs(-i(vset)*1e9 - $leak)/1e3
set pump = "$&pump"

* The op plots keep no vectors across runs, so the figures come from set values.
setplot const
let vctrl_300_v = $found
let vctrl_leak_na = $leak
let pump_ua = $pump
print vctrl_300_v
print vctrl_leak_na
print pump_ua

* offset that the leakage alone gives, at comparison frequencies of 25 and 10 MHz
let spo_leak_25mhz_ps = vctrl_leak_na/pump_ua*40
let spo_leak_10mhz_ps = vctrl_leak_na/pump_ua*100
print spo_leak_25mhz_ps
print spo_leak_10mhz_ps
.endc
.end
