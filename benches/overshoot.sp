PITRO feedback divider at the VCO peak, UP held on through both pumps, gate-level div_fb

.include $ROOT/circuits/vco.sp

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhigh tie_high 0 {vddd}
Vlow tie_low 0 0

* pump switches from kit inverters: UP on, DN off
Xup tie_low 0 0 vddd vddd up sky130_fd_sc_hd__inv_2
Xupb tie_high 0 0 vddd vddd upb sky130_fd_sc_hd__inv_2
Xdn tie_high 0 0 vddd vddd dn sky130_fd_sc_hd__inv_2
Xdnb tie_low 0 0 vddd vddd dnb sky130_fd_sc_hd__inv_2
Xhold tie_high 0 0 vddd vddd hold sky130_fd_sc_hd__inv_2

* loop at its limit: VCTRL on C1 pulled down, VBP free under the proportional pumps
Xbias vdda 0 vctrl vbn vbp hold bias_gen
Xcpi vdda 0 up upb dn dnb vbn vctrl cp
Xcpp1 vdda 0 up upb dn dnb vbn vbp cp
Xcpp2 vdda 0 up upb dn dnb vbn vbp cp
Xcap vdda vctrl vbp loop_cap
Xvco vdda 0 vbn vbp outp outn vco
Xd2s vdda 0 outp outn vbn vcod d2s
Xclkbuf vcod 0 0 vddd vddd vcoclk sky130_fd_sc_hd__clkbuf_4

* gate-level logic, B = 12, reset released at 20 ns
Vref ref_source 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
Rref ref_source ref 50
Xrefrx ref 0 0 vddd vddd refclk sky130_fd_sc_hd__clkbuf_4
Vrst rst_n 0 pwl(0 0 20n 0 20.2n {vddd})
Xlogic vddd 0 refclk vcoclk rst_n tie_low tie_low tie_low
+ tie_low tie_low tie_high tie_high tie_low tie_low tie_low tie_low tie_low tie_high
+ fref ffb clkout_q hold_logic pll_logic
Cw_ffb ffb 0 5f

.ic v(vctrl)=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn ffb vctrl
tran 20p 350n 50n
let vctrl_v = v(vctrl)
wrdata overshoot.txt outp outn ffb vctrl_v
.endc
.end
