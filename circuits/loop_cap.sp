* Loop filter capacitors, C1 on VCTRL and C2 on VBP, both returned to VDDA

.subckt loop_cap VDDA VCTRL VBP

* C1, 11 units of 30 x 30 um, about 1.82 pF each and 20 pF in all at tt
* The unit count will follow the loop gains.
Xc1_1 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ largest square unit kept in one instance
Xc1_2 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_3 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_4 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_5 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_6 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_7 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_8 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_9 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_10 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_11 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit

* C2, one 22 x 22 um unit, about 1 pF
Xc2 VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1  $ near C1/20, filters the proportional pump pulses

* wire load
Cw_vctrl VCTRL VDDA 10f
Cw_vbp VBP VDDA 5f

.ends loop_cap
