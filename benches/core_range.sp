core_range: drawn core frequency over the reachable control voltage
.include $ROOT/circuits/vco.sp
.include $ROOT/circuits/d2s.sp

Vdda VDDA 0 {vdd}

* control voltage through a pin-like resistance, so the floor clamp can win
Vset VSET 0 1.0
Rset VSET VCTRL 2k
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0

Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDA 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xbuf CK 0 0 VDDA VDDA CKB sky130_fd_sc_hd__clkbuf_4
Cload CKB 0 20f

* kick the ring out of its balanced operating point
.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
save v(outp) v(outn) v(ckb) v(vdda) v(vctrl)
setplot const

* points from 0.45 V up to 0.1 V below VDDA
op
set vdd_var = "$&v(vdda)"
setplot const
let vnom = $vdd_var
destroy all
let points = floor((vnom - 0.1 - 0.5)/0.1) + 2
let vset = vector(points)*0.1 + 0.4
let vset[0] = 0.45
let freq = vector(points)*0

* A point counts only if the ring and the clock after clkbuf run at the same
* rate with full-swing edges.
let k = 0
while k < points
  let vs = vset[k]
  alter Vset dc = $&vs
  tran 20p 70n 30n
  let t1 = -1
  let t2 = -1
  let c1 = -1
  let c2 = -1
  meas tran t1 when v(outp)=v(outn) td=32n rise=1
  meas tran t2 when v(outp)=v(outn) td=32n rise=4
  let ckn = v(ckb)/v(vdda)
  meas tran c1 when ckn=0.5 td=32n rise=1
  meas tran c2 when ckn=0.5 td=32n rise=4
  meas tran ckmax max ckn from=32n to=70n
  meas tran ckmin min ckn from=32n to=70n
  meas tran vc avg v(vctrl) from=32n to=70n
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
  setplot const
  let freq[k] = $f_var
  echo "point vset=$&vs vctrl=$vc_var f_mhz=$f_var"
  destroy all
  let k = k + 1
end

* fmin and fmax over the live points, printed only with no gap between them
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
if gaps = 0 & first >= 0
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
end
.endc
.end
