vco_supply: ring VCO frequency change for a 1 % supply step at 300 MHz
.include $ROOT/circuits/vco.sp

* VDDA feeds the ring, bias and converter together
Vdda VDDA 0 {vdd}
Vset VCTRL 0 1.0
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
setplot const
let vnom = 0
let result = 0

* nominal supply from the corner's own operating point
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

* Four runs at the found point: VCTRL as an offset from VDDA, then VCTRL held
* against ground, each at the nominal supply and 1 % above it.
if found >= 0
  let off = offsets[found]
  let fcase = vector(4)*0
  let j = 0
  while j < 4
    let vsup = vnom*(1 + 0.01*(j=1 | j=3))
    let vs = vsup - off
    if j > 1
      let vs = vnom - off
    end
    alter Vdda dc = $&vsup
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
    let fcase[j] = $f_var
    echo "case $&j supply=$&vsup vctrl=$&vs f_mhz=$f_var"
    destroy all
    let j = j + 1
  end
  if fcase[0] > 0 & fcase[1] > 0 & fcase[2] > 0 & fcase[3] > 0
    let sens = (fcase[1]/fcase[0] - 1)*100
    let ground = (fcase[3]/fcase[2] - 1)*100
    echo "sens_pct_per_pct = $&sens"
    * A quoted echo drops the spaces around "=" after "gnd", so the sign is quoted alone.
    echo sens_gnd_pct_per_pct "=" $&ground
  end
end
.endc
.end
