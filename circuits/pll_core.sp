* PITRO analog core with its kit-cell interface to the divider logic

.subckt pll_core VDDA VDDD VSS REF REFCLK VCOCLK FREF_G FFB_G HOLD BOOST LEG0 LEG1 LEG2 OUTQ CLKOUT

* reference receiver
Xrefrx REF VSS VSS VDDD VDDD REFCLK sky130_fd_sc_hd__clkbuf_4  $ clock buffer for balanced edges, drive 4 for the divider's clock tree input

* phase detector inputs, matched buffers so both paths see one delay
Xfrefbuf FREF_G VSS VSS VDDD VDDD fref sky130_fd_sc_hd__buf_2  $ drive 2 is ample for one pfd flop input
Xffbbuf FFB_G VSS VSS VDDD VDDD ffb sky130_fd_sc_hd__buf_2  $ the same cell as Xfrefbuf, so both paths match
Xpfd VDDA VSS fref ffb HOLD up upb dn dnb pfd

* integrating and proportional pumps, each on its own copy of the tail current
Xcpi VDDA VSS up upb dn dnb vbn BOOST VSS VSS vctrl cp ratio=0.19  $ crossover near a twentieth of the comparison frequency with C1 at 51 pF, boosted four times during acquisition
Xcpp VDDA VSS up upb dn dnb vbn LEG0 LEG1 LEG2 vbp cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3  $ 0.30 of I_D measured at B = 12, zeta 0.72 at tt and 1.08 at ss there; legs from B keep zeta 0.70 to 1.35 over the legal region

Xcap VDDA vctrl vbp loop_cap
Xbias VDDA VSS vctrl vbn vbp HOLD rep rep bias_gen
Xvco VDDA VSS vbn vbp vcop vcon vco
Xd2s VDDA VSS vcop vcon vbn vcod d2s

* VCO clock to the dividers and the output flop
Xclkbuf vcod VSS VSS VDDD VDDD VCOCLK sky130_fd_sc_hd__clkbuf_4  $ drives the prescaler flops, the clock gate and the output flop

* strong output buffer, every picosecond here is modulated by the supply
Xoutbuf OUTQ VSS VSS VDDD VDDD CLKOUT sky130_fd_sc_hd__clkbuf_8  $ drive 8 into a clkbuf_16 input and 50 fF keeps the edge, and its supply sensitivity, short

* estimated wire loads
Cw_vctrl vctrl VSS 10f
Cw_vbn vbn VSS 20f
Cw_vbp vbp VSS 20f
Cw_fref fref VSS 5f
Cw_ffb ffb VSS 5f
Cw_vcoclk VCOCLK VSS 15f
.ends pll_core
