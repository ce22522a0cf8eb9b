vbp_grid: ring rate and VBP over VCTRL rows and DC currents into VBP, for the loop model
.include $ROOT/circuits/vco.sp

* supplies, the ring on its own source to read the tail current
Vdda VDDA 0 {vdd}
Vring VDDR 0 {vdd}

* VCTRL held at each row, as C1 holds it over a pump pulse
Vctrl VCTRL 0 1.0
Rhold HOLDIN HOLD 1k
Vhold HOLDIN 0 0

Xbias VDDA 0 VCTRL VBN VBP HOLD rep rep bias_gen
Xring VDDR 0 VBN VBP OUTP OUTN vco
Xconv VDDA 0 OUTP OUTN VBN CK d2s
Xbuf CK 0 0 VDDA VDDA CKB sky130_fd_sc_hd__clkbuf_4
Cload CKB 0 20f

* stands in for the proportional pump; a positive dc pulls current out of VBP
Iforce VBP 0 0

* kick the ring out of its balanced operating point
.ic v(outp)={vdd} v(outn)={vdd-0.6}

.control
set num_threads=1
save v(outp) v(outn) v(ckb) v(vdda) v(vbp) i(vring)
setplot const

op
set vdd_var = "$&v(vdda)"
setplot const
let vnom = $vdd_var
destroy all

* Rows at vco_range's points up to the first on which the ring is dead with no
* current forced, then three between the last live row and that one, where
* the ring stops and the preset sits at ss. Currents are multiples of the
* row's tail current, which the first point of each row measures.
let coarse = floor((vnom - 0.1 - 0.5)/0.1) + 2
let vset = vector(coarse)*0.1 + 0.4
let vset[0] = 0.45
* Without an upper clamp the VBP node sinks no more than its buffer's tail, a
* quarter of the row's, and a larger current throws VBP above VDDA; the points
* at 0.15 and 0.2 sample the curve below that. compose reads a bare minus as a
* subtraction, so the negative ratios are bracketed.
compose ratio values 0 (-1) (-0.7) (-0.45) (-0.25) (-0.1) (-0.04) 0.04 0.1 0.15 0.2 0.25 0.45 0.7 1
let ratios = length(ratio)
let rows = coarse
let fine_from = coarse
let last_live = -1
let first_dead = -1
let live_points = 0
let points = 0

let r = 0
while r < rows
  if r < fine_from
    let vc = vset[r]
  else
    let vc = last_live + (first_dead - last_live)*(r - fine_from + 1)/4
  end
  alter Vctrl dc = $&vc
  let id_row = 0
  let live_row = 0
  let j = 0
  while j < ratios
    let ip = -ratio[j]*id_row
    alter Iforce dc = $&ip

    * A point counts only if the ring and the clock after clkbuf run at the
    * same rate with full-swing edges, as in vco_range.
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
    let id_now = -iring/4
    set f_var = "$&f_now"
    set vb_var = "$&vb"
    set id_var = "$&id_now"
    setplot const
    if j = 0
      let id_row = $id_var
      if $f_var > 0
        let live_row = 1
      end
    end
    if $f_var > 0
      let live_points = live_points + 1
    end
    let points = points + 1
    let i_in = -ip
    echo "grid vctrl=$&vc i_a=$&i_in vbp=$vb_var f_mhz=$f_var id_a=$id_var"
    destroy all
    let j = j + 1
  end

  if live_row > 0 & r < fine_from
    let last_live = vc
  end
  if live_row = 0 & last_live > 0 & first_dead < 0
    let first_dead = vc
    let fine_from = r + 1
    let rows = r + 4
  end
  let r = r + 1
end

echo "grid_rows = $&rows"
echo "grid_points = $&points"
echo "grid_live_points = $&live_points"
.endc
.end
