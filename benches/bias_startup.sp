bias_startup: bias and ring start after a supply ramp and HOLD release
.include $ROOT/circuits/vco.sp

.param ramp=100n
.param release={ramp+300n}
.param vstart=0
.param pull=0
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

* the down pump's weak state for the restart case
Ipull VDDA VCTRL pwl(0 0 10n 0 10.2n {pull})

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
  let samples = length(v(vdda))
  let vsup = v(vdda)[samples - 1]
  set vdd_var = "$&vsup"
  let start_now = -1
  if tedge > trel & t_low > trel
    let start_now = (tedge - trel)*1e6
  end
  set start_var = "$&start_now"
  setplot const
  let starts[r] = $start_var
  let vnom = $vdd_var
  echo "ramp $&tramp s: start $start_var us"
  destroy all
  let r = r + 1
end

* Restart case. The supply is up, HOLD is low and VCTRL starts near 300 MHz,
* found by a short secant search, then a weak current pulls VCTRL toward VDDA.
* restart_us is the time until VCTRL has made 95 % of its rise to where the
* floor holds it, and counts only if the clock is still full swing at the end.
alterparam v0 = $&vnom
alterparam ramp = 1n
alterparam release = 1n
let guess = vector(6)*0
let rate = vector(6)*0
let guess[0] = vnom - 1.0
let guess[1] = vnom - 0.8
let k = 0
let found = -1
while k < 6 & found < 0
  if k > 1
    let a = guess[k-1]
    let b = guess[k-2]
    if rate[k-1] > 0 & rate[k-2] > 0 & abs(rate[k-1]-rate[k-2]) > 0.01
      let guess[k] = a + (300-rate[k-1])*(a-b)/(rate[k-1]-rate[k-2])
    else
      let guess[k] = a - 0.1
    end
    if guess[k] > vnom - 0.2
      let guess[k] = vnom - 0.2
    end
    if guess[k] < 0.45
      let guess[k] = 0.45
    end
  end
  let g = guess[k]
  alterparam vstart = $&g
  reset
  tran 20p 50n
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) td=25n rise=1
  meas tran t2 when v(outp)=v(outn) td=25n rise=4
  let f_now = 0
  if t1 > 0 & t2 > t1
    let f_now = 3/(t2-t1)/1e6
  end
  set f_var = "$&f_now"
  setplot const
  let rate[k] = $f_var
  echo "restart search vctrl=$&g f_mhz=$f_var"
  if abs(rate[k]-300) < 5
    let found = k
  end
  destroy all
  let k = k + 1
end

let restart = -1
if found >= 0
  let g = guess[found]
  alterparam vstart = $&g
  alterparam pull = 10u
  reset
  tran 50p 4u
  let ckn = v(ckb)/v(vdda)
  let samples = length(v(vctrl))
  let vend = v(vctrl)[samples - 1]
  let vhold = g + 0.95*(vend - g)
  let tclamp = -1
  meas tran tclamp when v(vctrl)=vhold rise=1
  let tlive = -1
  meas tran tlive when ckn=0.9 td=3.8u rise=5
  if tclamp > 10n & tlive > 3.8u
    let restart = (tclamp - 10e-9)*1e6
  end
  set restart_var = "$&restart"
  set vend_var = "$&vend"
  setplot const
  let restart = $restart_var
  echo "restart: held after $&restart us, VCTRL held at $vend_var V"
  destroy all
end

if starts[0] > 0 & starts[1] > 0
  let start_us = starts[0]
  if starts[1] > start_us
    let start_us = starts[1]
  end
  echo "start_us = $&start_us"
end
if restart > 0
  echo "restart_us = $&restart"
end
.endc
.end
