delay_noise: period jitter estimate from .noise on one delay cell
.include $ROOT/circuits/vco.sp

* This is an estimate from .noise at the crossing point, since ngspice's
* devices are silent in a transient. Per stage sigma_t = vn_rms / slew, with
* vn_rms the differential output noise integrated from 1 MHz to 10 GHz and
* slew the differential slope at the ring's crossing, and the period jitter is
* sigma_t * sqrt(2 * 4) for two edges through each of four stages.

Vdda VDDA 0 {vdd}
Vset VCTRL 0 1.0
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0
Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s

* the cell under test, inputs held at the crossing, loaded by a next stage
Vcross XIN 0 1.4
Vdiff XIN INP dc 0 ac 1
Rdiff INN XIN 1m
Xcell VDDA 0 INP INN NP NN VBN VBP delay_cell
Xnext VDDA 0 NP NN LP LN VBN VBP delay_cell

.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
save v(outp) v(outn) v(vdda) v(np) v(nn)
setplot const
op
set vdd_var = "$&v(vdda)"
setplot const
let vnom = $vdd_var
destroy all

* Secant search for the offset from VDDA that gives 300 MHz. Each run is a
* short transient and the result is the rate over five periods.
let offsets = vector(8)*0
let rates = vector(8)*0
let offsets[0] = 0.7
let offsets[1] = 0.9
let runs = 0
let found = -1
let k = 0
while k < 8 & found < 0
  if k > 1
    let a = offsets[k-1]
    let b = offsets[k-2]
    let fa = rates[k-1]
    let fb = rates[k-2]
    if fa > 0 & fb > 0 & abs(fa-fb) > 0.01
      let offsets[k] = a + (300-fa)*(a-b)/(fa-fb)
    else
      let offsets[k] = a + 0.05
    end
    if offsets[k] < 0.2
      let offsets[k] = 0.2
    end
    if offsets[k] > 1.3
      let offsets[k] = 1.3
    end
  end
  let vs = vnom - offsets[k]
  alter Vset dc = $&vs
  tran 10p 60n 30n
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) td=35n rise=1
  meas tran t2 when v(outp)=v(outn) td=35n rise=6
  let f_now = 0
  if t1 > 0 & t2 > t1
    let f_now = 5/(t2-t1)/1e6
  end
  set f_var = "$&f_now"
  setplot const
  let rates[k] = $f_var
  let off_now = offsets[k]
  echo "search offset=$&off_now f_mhz=$f_var"
  if abs(rates[k]-300) < 0.5
    let found = k
  end
  destroy all
  let k = k + 1
end


if found >= 0
  let off = offsets[found]
  let vs = vnom - off
  alter Vset dc = $&vs
  tran 10p 60n 30n
  let diff = v(outp) - v(outn)
  let t1 = -1
  meas tran t1 when diff=0 td=35n rise=1
  let rate = deriv(diff)
  meas tran slew find rate at=t1
  meas tran vhigh max v(outp) from=35n to=60n
  meas tran vlow min v(outp) from=35n to=60n
  let vx = (vhigh + vlow)/2
  set slew_var = "$&slew"
  set vx_var = "$&vx"
  setplot const
  let slew_now = $slew_var
  let vx_now = $vx_var
  destroy all
  alter Vcross dc = $&vx_now
  delete all
  noise v(np,nn) Vdiff dec 20 1meg 10g
  setplot noise2
  let vn = onoise_total
  set vn_var = "$&vn"
  setplot const
  let vn_now = $vn_var
  let sigma = vn_now/abs(slew_now)
  let jitter = sigma*sqrt(8)*1e12
  echo "crossing $&vx_now V, slew $&slew_now V/s, noise $&vn_now V rms"
  if slew_now > 0 & vn_now > 0
    echo "period_jitter_rms_ps = $&jitter"
  end
end
.endc
.end
