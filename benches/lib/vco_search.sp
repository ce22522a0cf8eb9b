PITRO control voltage of the 300 MHz VCO point, and the first clock edges there

.include $ROOT/circuits/vco.sp

* supplies, control voltage forced
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vlow tie_low 0 0
Vset vctrl 0 1.0
Rhold hold_in hold 1k
Vhold hold_in 0 0

* the core's ring, converter and clock buffer with the loads they see in pll_core
Xbias vdda 0 vctrl vbn vbp hold rep rep bias_gen
Xvco vdda 0 vbn vbp vcop vcon vco
Xd2s vdda 0 vcop vcon vbn vcod d2s
Xclkbuf vcod 0 0 vddd vddd vcoclk sky130_fd_sc_hd__clkbuf_4
Xfb_gate vcoclk tie_low 0 0 vddd vddd ffb_g sky130_fd_sc_hd__dlclkp_1
Xout_flop vcoclk tie_low 0 0 vddd vddd outq sky130_fd_sc_hd__dfxtp_4
Cw_vbn vbn 0 20f
Cw_vbp vbp 0 20f
Cw_vcoclk vcoclk 0 15f

* reference receiver, for its delay
Vref ref_source 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
Rref ref_source ref 50
Xrefrx ref 0 0 vddd vddd refclk sky130_fd_sc_hd__clkbuf_4
Xref_gate refclk tie_low 0 0 vddd vddd fref_g sky130_fd_sc_hd__dlclkp_1

* the same kick as the whole-circuit benches give the ring
.ic v(vcop)={vdd} v(vcon)={vdd-0.6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdda)
set supply = "$&supply"
destroy all
save vcop vcon vcoclk refclk vbp

* first guess by supply, then secant steps on the rate over ten cycles
set v0 = 0
set v1 = 1.03
if $supply lt 1.7
  set v1 = 0.59
end
if $supply gt 1.9
  set v1 = 1.5
end
set f0 = 0
set step = 0
set found = 0
set found_mhz = 0
set error = 1e12
repeat 9
  alter vset dc=$v1
  tran 10p 75n 30n
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(vcop)=v(vcon) td=35n rise=1
  meas tran t_last when v(vcop)=v(vcon) td=35n rise=11
  let rate = 0
  if t_last > t_first
    let rate = 10 / (t_last - t_first) / 1e6
  end
  set f1 = "$&rate"
  echo "search: vctrl $v1 V gives $f1 MHz"
  let miss = abs(rate - 300)
  if miss < $error
    set error = "$&miss"
    set found = $v1
    set found_mhz = $f1
  end
  if miss < 0.01
    break
  end

* secant step, or a fixed step down, which raises the rate
  let next = $v1 - 0.03
  let change = $v1 - $v0
  if $step > 0 & abs(change) > 1e-7
    let slope = ($f1 - $f0) / change
    if slope < 0 & $f1 > 0
      let next = $v1 + (300 - $f1) / slope
    end
  end
  if next < 0.3
    let next = 0.3
  end
  if next > $supply - 0.1
    let next = $supply - 0.1
  end
  set v0 = $v1
  set f0 = $f1
  set v1 = "$&next"
  set step = 1
  destroy all
end

* the first edges at the point found, from the kick, and VBP once settled
alter vset dc=$found
tran 10p 75n
meas tran vbp_v avg v(vbp) from=35n to=75n
wrdata search_edges.txt vcoclk refclk
echo "vctrl_v = $found"
echo "search_mhz = $found_mhz"
echo "search_miss_mhz = $error"
echo "vbp_v = $&vbp_v"
.endc
.end
