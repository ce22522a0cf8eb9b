* PITRO delay cell, differential pair with symmetric loads

.subckt delay_cell VDDA VSS INP INN OUTP OUTN VBN VBP

* tail, fixed project-wide at L 0.5 W 8 so the pumps can mirror it
Xtail_a TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Vdsat near 0.14 V at 40 uA
Xtail_b TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second half of the 8 um tail

* input pair
Xin_p OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ lvt keeps the tail out of triode at ss cold
Xin_n OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matched to Xin_p

* symmetric loads
Xdiode_n OUTN OUTN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ sets the swing VDDA to VBP
Xbias_n OUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ equal to the diode for a symmetric I-V
Xdiode_p OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matched to Xdiode_n
Xbias_p OUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matched to Xbias_n

* node capacitance, referred to VDDA like the loads
Xcap_n OUTN VDDA sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8  $ sets 300 MHz near 45 uA at tt
Xcap_p OUTP VDDA sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8  $ matched to Xcap_n
.ends delay_cell
