tap_ac: replica tap error under supply ripple, control riding VDDA
.include $ROOT/circuits/vco.sp
.include $ROOT/circuits/d2s.sp

* AC in series with VDDA, VCTRL held from VDDA as C1 holds it
Vdda VDDA RIP {vdd}
Vrip RIP 0 dc 0 ac 1
Vset VDDA VCTRL 0.83
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0

Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s

.control
set num_threads=1
save v(vdda) v(vbp) v(xbias.mid)
op
ac dec 20 1 10meg

* error of MID against its intended point, in % of the ripple
let fraction = 5/14
let intended = v(vdda) - fraction*(v(vdda) - v(vbp))
let tap_error = 100*mag(v(xbias.mid) - intended)/mag(v(vdda))
meas ac tap_error_10hz_pct find tap_error at=10
meas ac tap_error_100khz_pct find tap_error at=100k
meas ac tap_error_5mhz_pct find tap_error at=5meg
.endc
.end
