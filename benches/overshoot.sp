PITRO feedback divider at the VCO peak, UP held on through the core's own pfd, gate-level div_fb

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vload vload 0 {vddd}
Vhigh tie_high 0 {vddd}
Vlow tie_low 0 0

.include $ROOT/circuits/vco.sp
.include $ROOT/circuits/pll_core.sp

* The core as built, with REF idle. One edge on FREF_G sets the pfd's UP flop
* and FFB_G stays low, so UP stays on and both pumps pull as in acquisition.
* BOOST is high, as the logic holds it while the detector slips.
Vfref fref_source 0 pwl(0 0 2n 0 2.2n {vddd})
Rfref fref_source fref_g 50
Xhold_buf tie_low 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
Xboost_buf tie_high 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
* Every leg of the proportional pump is on, as boost sets it for B of 13 and up.
* That pulls VBP furthest, so the peak is the highest that any legal setting reaches.
Xlegs_buf tie_high 0 0 vddd vddd legs sky130_fd_sc_hd__buf_2
Xcore vdda vddd 0 tie_low refclk vcoclk fref_g tie_low hold boost legs legs legs outq clkout pll_core
Xload clkout 0 0 vload vload load_out sky130_fd_sc_hd__clkbuf_16
Cload clkout 0 50f

* gate-level logic of the VCO clock domain, B = 12, O = 2, reset released at
* 2 ns; its ffb drives a copy of the core's ffb buffer. The reference domain
* is left out because REF is idle here.
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {vddd})
Xlogic vddd 0 vcoclk rst_n tie_low tie_low tie_high tie_high tie_low tie_low
+ tie_low tie_low tie_low tie_high ffb outq pll_logic_vco
Xffb_load ffb 0 0 vddd vddd ffb_load sky130_fd_sc_hd__buf_2
Cw_ffb ffb 0 5f

* VCTRL at the bottom of the pumps' compliance, the ring kicked
.ic v(xcore.vctrl)=0.45 v(xcore.vcop)={vdd} v(xcore.vcon)={vdd-0.6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.vcop xcore.vcon ffb xcore.vctrl xcore.vbp xcore.vcod vcoclk vdda vddd
tran 20p 240n

* clock slews at the peak, 20 to 80 %, for the logic flow's constraints
let conv_lo = 0.2*v(vdda)[0]
let conv_hi = 0.8*v(vdda)[0]
let clk_lo = 0.2*v(vddd)[0]
let clk_hi = 0.8*v(vddd)[0]
meas tran conv_20 when v(xcore.vcod)=$&conv_lo rise=1 td=150n
meas tran conv_80 when v(xcore.vcod)=$&conv_hi rise=1 td=$&conv_20
meas tran clk_20 when v(vcoclk)=$&clk_lo rise=1 td=150n
meas tran clk_80 when v(vcoclk)=$&clk_hi rise=1 td=$&clk_20
let d2s_slew = (conv_80 - conv_20)*1e12
let vcoclk_slew = (clk_80 - clk_20)*1e12
echo "d2s_slew_ps = $&d2s_slew"
echo "vcoclk_slew_ps = $&vcoclk_slew"
let outp = v(xcore.vcop)
let outn = v(xcore.vcon)
let vctrl = v(xcore.vctrl)
let vbp = v(xcore.vbp)
wrdata overshoot.txt outp outn ffb vctrl vbp
.endc
.end
