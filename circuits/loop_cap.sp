* Loop filter capacitors, C1 on VCTRL and C2 on VBP, both returned to VDDA

.subckt loop_cap VDDA VCTRL VBP

* C1, 16 units of 30 x 30 um, about 1.82 pF each and 29 pF in all at tt
* The count sets wn/wref near 1/14 at B = 12 with the measured Kvco of about 900 MHz/V.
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
Xc1_12 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_13 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_14 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_15 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_16 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit

* C2, one 31 x 31 um unit, about 1.9 pF
Xc2 VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1  $ about 1.9 pF, with the 19 kohm at VBP a pole near 4 MHz; spreads each proportional kick over most of a reference period

* wire load
Cw_vctrl VCTRL VDDA 10f
Cw_vbp VBP VDDA 5f

.ends loop_cap
