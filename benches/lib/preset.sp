preset: VCTRL that the bias generator's HOLD preset reaches from a discharged C1
.include $ROOT/circuits/vco.sp

Vdda VDDA 0 {vdd}
Vhold HOLD 0 {vddd}

* both pumps idle, as the cleared detector leaves them
Vlow PUMP_LOW 0 0
Vhigh PUMP_HIGH 0 {vdd}
Xcpi VDDA 0 PUMP_LOW PUMP_HIGH PUMP_LOW PUMP_HIGH VBN PUMP_LOW PUMP_LOW PUMP_LOW VCTRL cp ratio=0.19
Xcpp VDDA 0 PUMP_LOW PUMP_HIGH PUMP_LOW PUMP_HIGH VBN PUMP_HIGH PUMP_LOW PUMP_LOW VBP cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3

Xcap VDDA VCTRL VBP loop_cap
Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xbuf CK 0 0 VDDA VDDA CKB sky130_fd_sc_hd__clkbuf_4
Cload CKB 0 20f

* power-up state of the whole circuit
.ic v(vctrl)={vdd} v(vbp)={vdd}

.control
set num_threads=1
save v(vctrl) v(vbp)
tran 50p 0.8u
meas tran preset_vctrl_v avg v(vctrl) from=0.75u to=0.8u
meas tran preset_vbp_v avg v(vbp) from=0.75u to=0.8u
meas tran preset_drift_v pp v(vctrl) from=0.7u to=0.8u
.endc
.end
