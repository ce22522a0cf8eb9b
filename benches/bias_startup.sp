bias_startup: bias and ring start after a supply ramp and HOLD release
.include $ROOT/circuits/vco.sp

.param ramp=100n
.param release={ramp+300n}
.param vstart=0
.param v0=0

* supplies ramp from 0 V
Vdda VDDA 0 pwl(0 {v0} {ramp} {vdd})
Vddd VDDD 0 pwl(0 {v0} {ramp} {vddd})

* HOLD comes from a kit inverter, its input low until release
Vhold_n HOLDIN 0 pwl(0 0 {release} 0 {release+200p} {vddd})
Rhold_n HOLDIN HOLD_N 1k
Xhold HOLD_N 0 0 VDDD VDDD HOLD sky130_fd_sc_hd__inv_1

* loop capacitor stand-in, top plate on VCTRL, with a weak leakage
Xloop VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 W=100 L=100
Rleak VCTRL VDDA 1G

Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xbuf CK 0 0 VDDA VDDA CKB sky130_fd_sc_hd__clkbuf_4
Cload CKB 0 20f

.ic v(vctrl)={vstart}

.control
set num_threads=1
save v(ckb) v(vdda) v(outp) v(outn) v(vctrl)
setplot const
let cycles = 10
let starts = vector(2)*0

* Power-up cases. A start counts at the tenth full-swing clock edge after
* release, and the run stops a fixed time later.
let r = 0
while r < 2
  let tramp = 100e-9 + (10e-6 - 100e-9)*r
  alterparam ramp = $&tramp
  reset
  let tstop = tramp + 300e-9 + 400e-9
  let tmax = 20e-12 + 80e-12*r
  tran $&tmax $&tstop uic
  let trel = tramp + 300e-9
  let ckn = v(ckb)/v(vdda)
  let tedge = -1
  meas tran tedge when ckn=0.9 td=trel rise=$&cycles
  let t_low = -1
  meas tran t_low when ckn=0.1 td=trel fall=$&cycles
  let start_now = -1
  if tedge > trel & t_low > trel
    let start_now = (tedge - trel)*1e6
  end
  set start_var = "$&start_now"
  setplot const
  let starts[r] = $start_var
  echo "ramp $&tramp s: start $start_var us"
  destroy all
  let r = r + 1
end

if starts[0] > 0 & starts[1] > 0
  let start_us = starts[0]
  if starts[1] > start_us
    let start_us = starts[1]
  end
  echo "start_us = $&start_us"
end
.endc
.end
