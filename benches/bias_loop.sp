bias_loop: loop gain of the replica-bias amplifier
.include $ROOT/circuits/vco.sp
* bias_core is only reachable through its own file, bias_gen is not instanced here
.include $ROOT/circuits/bias_gen.sp

* The loop is opened between the replica output and the amplifier input with
* a large inductor and a large capacitor, so DC stays closed and AC sees
* the injected signal alone. The gain is T = -v(rep)/v(sense).
Vdda VDDA 0 {vdd}
Vset VCTRL 0 1.0
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0

Xcore VDDA 0 VCTRL VBN VBP HOLD REP SENSE bias_core
Lbreak REP SENSE 1G
Cinject SENSE INJECT 1
Vinject INJECT 0 dc 0 ac 1

* full VBN load: the ring, the converter, and two tails standing in for the pump mirrors
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xpump_a VDDA VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpump_b VDDA VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpump_c VDDA VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpump_d VDDA VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
  if err_now < 0.02 & clamp_now < 0.5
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

if used >= 2
  let ugbmin = ugbmin/1e6
  echo "phase_margin_deg = $&worst"
  echo "ugb_mhz = $&ugbmin"
end
.endc
.end
