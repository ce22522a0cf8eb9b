bias_restart: the ring held running while a weak current pulls VCTRL toward VDDA
.include $ROOT/circuits/vco.sp

.param vstart=0
.param pull=0

* supplies up from the start
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* HOLD comes from a kit inverter, released at 1 ns
Vhold_n HOLDIN 0 pwl(0 0 1n 0 1.2n {vddd})
Rhold_n HOLDIN HOLD_N 1k
Xhold HOLD_N 0 0 VDDD VDDD HOLD sky130_fd_sc_hd__inv_1

* loop capacitor stand-in, top plate on VCTRL, with a weak leakage
Xloop VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 W=100 L=100
Rleak VCTRL VDDA 1G

* the down pump's weak state while REF is missing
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
op
let supply_now = v(vdda)
set vnom_var = "$&supply_now"
destroy all
setplot const
let vnom = $vnom_var

* The supply is up, HOLD is low and VCTRL starts near 300 MHz, found by a
* short secant search, then a weak current pulls VCTRL toward VDDA.
* restart_us is the time until VCTRL has made 95 % of its rise to where the
* floor holds it, and counts only if the clock is still full swing at the end.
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
  let tf1 = -1
  let tf2 = -1
  meas tran tf1 when v(outp)=v(outn) td=3.7u rise=1
  meas tran tf2 when v(outp)=v(outn) td=3.7u rise=5
  let floor_now = 0
  if tf1 > 0 & tf2 > tf1
    let floor_now = 4/(tf2-tf1)/1e6
  end
  set floor_var = "$&floor_now"
  if tclamp > 10n & tlive > 3.8u
    let restart = (tclamp - 10e-9)*1e6
  end
  set restart_var = "$&restart"
  set vend_var = "$&vend"
  setplot const
  let restart = $restart_var
  echo "restart: held after $&restart us, VCTRL held at $vend_var V"
  let floor_mhz = $floor_var
  echo "floor_mhz = $&floor_mhz"
  destroy all
end

if restart > 0
  echo "restart_us = $&restart"
end
.endc
.end
