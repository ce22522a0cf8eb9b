vco_range: ring VCO frequency over the reachable control voltage
.include $ROOT/circuits/vco.sp

* supplies, the ring on its own source to read the tail current
Vdda VDDA 0 {vdd}
Vring VDDR 0 {vdd}

* control voltage through a pin-like resistance, so the floor clamp can win
Vset VSET 0 1.0
Rset VSET VCTRL 2k
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0

Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDR 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xbuf CK 0 0 VDDA VDDA CKB sky130_fd_sc_hd__clkbuf_4
Cload CKB 0 20f

* stands in for the proportional pump when kvbp is measured
Ipump VBP 0 0

* kick the ring out of its balanced operating point
.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
save v(outp) v(outn) v(ckb) v(vdda) v(vctrl) v(vbp) i(vring)
setplot const

* Sweep points from 0.45 V up to 0.1 V below VDDA. The top points are held
* back by the current floor, so VCTRL itself lands where the bias allows.
op
set vdd_var = "$&v(vdda)"
setplot const
let vnom = $vdd_var
destroy all
let points = floor((vnom - 0.1 - 0.5)/0.1) + 2
let vset = vector(points)*0.1 + 0.4
let vset[0] = 0.45
let freq = vector(points)*0
let vnode = vector(points)*0

* One short transient a point. A point counts only if the ring and the clock
* after clkbuf run at the same rate with full-swing edges.
let k = 0
while k < points
  let vs = vset[k]
  alter Vset dc = $&vs
  tran 20p 80n 30n
  let t1 = -1
  let t2 = -1
  let c1 = -1
  let c2 = -1
  meas tran t1 when v(outp)=v(outn) td=32n rise=1
  meas tran t2 when v(outp)=v(outn) td=32n rise=4
  let ckn = v(ckb)/v(vdda)
  meas tran c1 when ckn=0.5 td=32n rise=1
  meas tran c2 when ckn=0.5 td=32n rise=4
  meas tran ckmax max ckn from=32n to=80n
  meas tran ckmin min ckn from=32n to=80n
  meas tran vc avg v(vctrl) from=32n to=80n
  meas tran vb avg v(vbp) from=32n to=80n
  meas tran iring avg i(vring) from=32n to=80n
  let f_now = 0
  if t1 > 0 & t2 > t1 & c1 > 0 & c2 > c1
    let fr = 3/(t2-t1)
    let fc = 3/(c2-c1)
    if abs(fc/fr - 1) < 0.02 & ckmax > 0.9 & ckmin < 0.1
      let f_now = fr/1e6
    end
  end
  set f_var = "$&f_now"
  set vc_var = "$&vc"
  set vb_var = "$&vb"
  let id_now = -iring/4*1e6
  set id_var = "$&id_now"
  setplot const
  let freq[k] = $f_var
  let vnode[k] = $vc_var
  echo "point vset=$&vs vctrl=$vc_var f_mhz=$f_var vbp=$vb_var id_ua=$id_var"
  destroy all
  let k = k + 1
end

* fmin and fmax over the live points; a dead point between live ones is a gap
let fmin = 1e9
let fmax = 0
let first = -1
let last = -1
let k = 0
while k < points
  if freq[k] > 0
    if first < 0
      let first = k
    end
    let last = k
    if freq[k] < fmin
      let fmin = freq[k]
    end
    if freq[k] > fmax
      let fmax = freq[k]
    end
  end
  let k = k + 1
end
let gaps = 0
let k = first
while k <= last & first >= 0
  if freq[k] = 0
    let gaps = gaps + 1
  end
  let k = k + 1
end
echo "live points $&first to $&last, gaps $&gaps"

* 300 MHz point, interpolated between the two live points around it
let v300 = -1
let k = first
while k < last & first >= 0
  if freq[k] >= 300 & freq[k+1] < 300 & freq[k+1] > 0
    let v300 = vset[k] + (vset[k+1]-vset[k])*(freq[k]-300)/(freq[k]-freq[k+1])
  end
  let k = k + 1
end

* local runs at 300 MHz: control steps for Kvco, pump current steps for kvbp
if gaps = 0 & first >= 0 & v300 > 0
  let step = 0.02
  let cases = 4
  let fcase = vector(cases)*0
  let vccase = vector(cases)*0
  let vbpcase = vector(cases)*0
  let idcase = vector(cases)*0
  let j = 0
  while j < cases
    let vs = v300 + step*(j=0) - step*(j=1)
    let ip = 2e-6*(j=2) - 2e-6*(j=3)
    alter Vset dc = $&vs
    alter Ipump dc = $&ip
    tran 20p 80n 30n
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) td=32n rise=1
    meas tran t2 when v(outp)=v(outn) td=32n rise=5
    meas tran vc avg v(vctrl) from=32n to=80n
    meas tran vb avg v(vbp) from=32n to=80n
    meas tran iring avg i(vring) from=32n to=80n
    let f_now = 0
    if t1 > 0 & t2 > t1
      let f_now = 4/(t2-t1)/1e6
    end
    set f_var = "$&f_now"
    set vc_var = "$&vc"
    set vb_var = "$&vb"
    set id_var = "$&iring"
    setplot const
    let fcase[j] = $f_var
    let vccase[j] = $vc_var
    let vbpcase[j] = $vb_var
    let idcase[j] = -$id_var/4*1e6
    echo "case $&j f_mhz=$f_var vctrl=$vc_var vbp=$vb_var"
    destroy all
    let j = j + 1
  end
  if fcase[0] > 0 & fcase[1] > 0 & fcase[2] > 0 & fcase[3] > 0
    let kvco = (fcase[0]-fcase[1])/(vccase[0]-vccase[1])
    let kvbp = (fcase[2]-fcase[3])/(vbpcase[2]-vbpcase[3])
    let id300 = (idcase[0]+idcase[1])/2
    let vc300 = (vccase[0]+vccase[1])/2
    let rvbp = (vbpcase[3]-vbpcase[2])/4e-6/1e3
    echo "fmin_mhz = $&fmin"
    echo "fmax_mhz = $&fmax"
    echo "kvco_mhz_per_v = $&kvco"
    echo "kvbp_mhz_per_v = $&kvbp"
    echo "id_ua = $&id300"
    echo "vctrl_300_v = $&vc300"
    echo "rvbp_kohm = $&rvbp"
  end
end
.endc
.end
