* Loop filter capacitors, C1 on VCTRL and C2 on VBP, both returned to VDDA

.subckt loop_cap VDDA VCTRL VBP

* C1, 28 units of 30 x 30 um, about 1.82 pF each and 51 pF in all at tt
* With the pumps at 0.19 and 0.30 of the tail current this puts the crossover
* near a twentieth of a 25 MHz comparison frequency at B = 12, zeta 0.74 to 1.1.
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
Xc1_17 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_18 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_19 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_20 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_21 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_22 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_23 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_24 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_25 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_26 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_27 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit
Xc1_28 VCTRL VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1  $ C1 unit

* C2, one 22.5 x 22.5 um unit, about 1.0 pF
Xc2 VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 mf=1  $ pole near 9 MHz with the 17 kohm at VBP; at 0.52 pF two of five mismatch samples had not settled by 5 us

* wire load
Cw_vctrl VCTRL VDDA 10f
Cw_vbp VBP VDDA 5f

.ends loop_cap
