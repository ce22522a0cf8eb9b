* PITRO whole circuit started near lock, after pll_cosim.sp
* benches/near_lock.tcl sets vctrl_start, release, burst and ref_delay from
* its block search at the same corner.

* reference through 50 ohm with 200 ps edges
* Three short pulses after reset release carry the reference divider through
* its synchroniser while the feedback divider does the same, so the first
* fref and ffb edges meet. The 25 MHz train then starts on the seventh VCO
* edge after release, less the receiver's delay.
Vburst ref_source ref_train pwl(0 0 {burst} 0 {burst+200e-12} {vddd} {burst+2e-9} {vddd} {burst+2.2e-9} 0
+ {burst+4e-9} 0 {burst+4.2e-9} {vddd} {burst+6e-9} {vddd} {burst+6.2e-9} 0
+ {burst+8e-9} 0 {burst+8.2e-9} {vddd} {burst+10e-9} {vddd} {burst+10.2e-9} 0)
Vtrain ref_train 0 pulse(0 {vddd} {ref_delay} 200p 200p 19.8n 40n)
Rref ref_source ref 50
Vrst rst_n 0 pwl(0 0 {release-100e-12} 0 {release+100e-12} {vddd})

* The loop runs from the first edges, so hold and boost stay low. The logic's own
* hold would hold the phase detector for five reference edges and preset VCTRL,
* and its boost would then raise the integrating pump until seven clean periods and
* double the proportional pump through its legs, so the legs stay at B = 12's code.
Xhold_buf tie_low 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
Xboost_buf tie_low 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
Xleg0_buf tie_high 0 0 vddd vddd leg0 sky130_fd_sc_hd__buf_2
Xleg1_buf tie_low 0 0 vddd vddd leg1 sky130_fd_sc_hd__buf_2
Xleg2_buf tie_low 0 0 vddd vddd leg2 sky130_fd_sc_hd__buf_2

* control voltage from the search, the ring kicked as in the search, pfd clear
.ic v(xcore.vctrl)={vctrl_start} v(xcore.vcop)={vdd} v(xcore.vcon)={vdd-0.6}
+ v(xcore.xpfd.q_up)=0 v(xcore.xpfd.q_dn)=0
