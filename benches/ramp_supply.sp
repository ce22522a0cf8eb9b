ramp_supply: ring VCO supply step at 300 MHz after a supply ramp from 0 V and the HOLD preset
.include $ROOT/circuits/vco.sp
.include $ROOT/circuits/pll_core.sp

* Search runs start from the operating point at full supply with the control
* held throughout. The ramp run starts from 0 V with HOLD asserted until
* release, and the control is held only from then on.
.param ramp_run=0
.param release=1.08u
.param hold_from={ramp_run ? release : -1}
.param start={ramp_run ? 0 : vdd}
.param hold_level={ramp_run ? vddd : 0}
.param tstep=5.2u
.param drop=0.9

* supplies from start to full in 100 ns, VDDA then 1 % up at tstep
Vdda vdda 0 pwl(0 {start} 100n {vdd} {tstep} {vdd} {tstep+1n} {1.01*vdd})
Vddd vddd 0 pwl(0 {start*vddd/vdd} 100n {vddd})
Vlow tie_low 0 0

* logic pins through the kit buffers the logic drives: HOLD as the logic
* drives it after a power-up reset, the pumps idle, the legs at B = 12's code
Vhold hold_a 0 pwl(0 {start*hold_level/vdd} 100n {hold_level} {release} {hold_level} {release+50p} 0)
Vleg leg_a 0 pwl(0 {start*vddd/vdd} 100n {vddd})
Xhold_buf hold_a 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
Xboost_buf tie_low 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
Xleg0_buf leg_a 0 0 vddd vddd leg0 sky130_fd_sc_hd__buf_2
Xleg1_buf tie_low 0 0 vddd vddd leg1 sky130_fd_sc_hd__buf_2
Xleg2_buf tie_low 0 0 vddd vddd leg2 sky130_fd_sc_hd__buf_2

Xcore vdda vddd 0 tie_low refclk vcoclk tie_low tie_low hold boost leg0 leg1 leg2 tie_low clkout pll_core

* the VCO clock's loads in the whole circuit
Xfb_gate vcoclk tie_low 0 0 vddd vddd ffb_g sky130_fd_sc_hd__dlclkp_1
Xout_flop vcoclk tie_low 0 0 vddd vddd outq sky130_fd_sc_hd__dfxtp_4

* The loop's place: after release a bench pump of 10 uA, about the integrating
* pump's current, walks VCTRL to the drop below VDDA and then holds it there,
* as C1 holds it through the supply step.
Bloop xcore.vctrl 0 I = (hold_from < 0 ? 1e-3 : 10e-6) * (time >= hold_from)
+ * tanh((drop - v(vdda) + v(xcore.vctrl)) / 5e-3)

* the kick the search runs give the ring; the ramp run starts from 0 V
.param kick={start}
.ic v(xcore.vcop)={kick} v(xcore.vcon)={max(kick-0.6, 0)}

.control
set num_threads=1
save xcore.vcop xcore.vcon vdda xcore.vctrl xcore.vbp
op
let vnom = v(vdda)
set vdd_var = "$&vnom"
destroy all

* drop below VDDA for 300 MHz from the operating point, secant steps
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
  alterparam drop = $&off
  reset
  tran 10p 60n 30n
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(xcore.vcop)=v(xcore.vcon) td=35n rise=1
  meas tran t2 when v(xcore.vcop)=v(xcore.vcon) td=35n rise=6
  let f_now = 0
  if t1 > 0 & t2 > t1
    let f_now = 5/(t2-t1)/1e6
  end
  set f_var = "$&f_now"
  setplot const
  let rates[k] = $f_var
  echo "search drop=$&off f_mhz=$f_var"
  if abs(rates[k]-300) < 0.5
    let found = k
  end
  destroy all
  let k = k + 1
end

* ramp run: supplies from 0 V, HOLD until release, the loop's walk, the step
if found >= 0
  let off = offsets[found]
  alterparam drop = $&off
  alterparam ramp_run = 1
  reset
  tran 50p 5.33u
  meas tran t_first when v(xcore.vcop)=v(xcore.vcon) td=5.1u rise=1
  meas tran t_prev when v(xcore.vcop)=v(xcore.vcon) td=5.1u rise=21
  meas tran t_next when v(xcore.vcop)=v(xcore.vcon) td=5.24u rise=1
  meas tran t_last when v(xcore.vcop)=v(xcore.vcon) td=5.24u rise=21
  let held = v(vdda) - v(xcore.vctrl)
  meas tran drop_v find held at=5.19u
  if t_prev > t_first & t_last > t_next & t_prev < 5.2u
    let rate_before = 20/(t_prev-t_first)
    let rate_after = 20/(t_last-t_next)
    let ramp_rate_mhz = rate_before/1e6
    let sens_pct_per_pct = (rate_after/rate_before - 1)*100
    echo "ramp_rate_mhz = $&ramp_rate_mhz"
    echo "sens_pct_per_pct = $&sens_pct_per_pct"
  end
end
.endc
.end
