PITRO whole circuit from reset, cosimulated dividers, Fref 25 MHz I 1 B 12 O 2

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vload vload 0 {vddd}

.include $ROOT/benches/lib/pll_cosim.sp

* reference through 50 ohm with 200 ps edges, reset released at 0.8 us
Vref ref_source 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
Rref ref_source ref 50
Vrst rst_n 0 pwl(0 0 0.8u 0 0.8002u {vddd})
Xhold_buf hold_a 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
Xboost_buf boost_a 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
Xleg0_buf leg0_a 0 0 vddd vddd leg0 sky130_fd_sc_hd__buf_2
Xleg1_buf leg1_a 0 0 vddd vddd leg1 sky130_fd_sc_hd__buf_2
Xleg2_buf leg2_a 0 0 vddd vddd leg2 sky130_fd_sc_hd__buf_2

* power-up state: both loop capacitors discharged, so VCTRL and VBP start at
* VDDA and the preset under HOLD brings the loop to its start point
.ic v(xcore.vctrl)={vdd} v(xcore.vbp)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.fref xcore.ffb clkout vcoclk xcore.vctrl xcore.vbp
tran 50p 5u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)

let vctrl = v(xcore.vctrl)
let vbp = v(xcore.vbp)
wrdata pll_lock.txt fref ffb clkout vcoclk vctrl vbp
.endc
.end
