core_ripple: ring period under 20 mV peak 5 MHz ripple on VDDA, control held from VDDA
.include $ROOT/circuits/vco.sp
.include $ROOT/circuits/d2s.sp

* VCTRL rides VDDA through Vset, as C1 holds it inside a reference cycle
.param ripple=0
.param ripple_hz=5meg
Vdda VDDA RIP {vdd}
Vrip RIP 0 sin(0 {ripple} {ripple_hz})
Vset VDDA VCTRL 0.9
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0

Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xbuf CK 0 0 VDDA VDDA CKB sky130_fd_sc_hd__clkbuf_4
Cload CKB 0 20f

.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
save v(outp) v(outn) v(vdda)
op
let vnom = v(vdda)
set vdd_var = "$&vnom"
destroy all

* offset from VDDA for 300 MHz, secant steps on short runs
let offsets = vector(8)*0
let rates = vector(8)*0
let offsets[0] = 0.7
let offsets[1] = 0.9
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
  let off = offsets[k]
  alter Vset dc = $&off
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
  echo "search offset=$&off f_mhz=$f_var"
  if abs(rates[k]-300) < 1
    let found = k
  end
  destroy all
  let k = k + 1
end

* ripple on, periods over two ripple cycles after 100 ns of settling
if found >= 0
  let off = offsets[found]
  alterparam ripple=0.02
  reset
  alter Vset dc = $&off
  tran 10p 500n 90n
  let periods = vector(110)*0
  let n = 0
  let t_prev = -1
  meas tran t_prev when v(outp)=v(outn) td=100n rise=1
  let j = 2
  while j < 112
    let t_now = -1
    meas tran t_now when v(outp)=v(outn) td=100n rise=$&j
    if t_now > t_prev & t_prev > 0
      let periods[n] = t_now - t_prev
      let n = n + 1
    end
    let t_prev = t_now
    let j = j + 1
  end
  if n > 100
    let used = periods[0,n-1]
    let pmax = vecmax(used)
    let pmin = vecmin(used)
    let pmean = mean(used)
    let core_period_pp_ps = (pmax - pmin)*1e12
    let core_freq_mhz = 1/pmean/1e6
    let core_sens_pct_per_pct = (pmax - pmin)/2/pmean*100/(0.02/$vdd_var*100)
    echo "core_period_pp_ps = $&core_period_pp_ps"
    echo "core_freq_mhz = $&core_freq_mhz"
    echo "core_dynamic_sens_pct_per_pct = $&core_sens_pct_per_pct"
  end
end
.endc
.end
