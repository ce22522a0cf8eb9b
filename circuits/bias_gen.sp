* PITRO replica bias generator

.subckt bias_gen VDDA VSS VCTRL VBN VBP HOLD
Xcore VDDA VSS VCTRL VBN VBP HOLD REP REP bias_core
.ends bias_gen

* The replica output and the amplifier input are separate ports so that the
* stability bench can open the loop between them.
.subckt bias_core VDDA VSS VCTRL VBN VBP HOLD REP SENSE

* reference current
Xref_src NREF VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate at ground, about 10 uA at tt and tracks the pfet corner
Xref_dio NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for mirror matching
Xref_pmir PREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copies the reference into the pfet side
Xref_pdio PREF PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet mirror master at 10 uA

* amplifier, nfet input half
Xan_tail ANT NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA tail
Xan_in1 ANM VCTRL ANT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide for weak inversion, reaches down to about 0.8 V
Xan_in2 A SENSE ANT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xan_in1
Xan_ld1 ANM ANM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt leaves the pair headroom with VCTRL at 1.6 V
Xan_ld2 A ANM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xan_ld1

* amplifier, pfet input half
Xap_tail APT PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA tail
Xap_in1 APM VCTRL APT VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt covers VCTRL down to 0.45 V
Xap_in2 A SENSE APT VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to Xap_in1
Xap_ld1 APM APM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
Xap_ld2 A APM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xap_ld1

* dominant pole
Xcomp A VDDA sky130_fd_pr__cap_mim_m3_1 W=27 L=27  $ about 1.5 pF, keeps the crossover below the VBN pole with both pumps loading VBN

* VBN driver with current ceiling
Xlim DRV PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58  $ ceiling at 25 times the reference, so the ss 300 MHz point keeps its loop gain
Xdrv VBN A DRV VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt keeps the amplifier output above the nfet pair, twice the width for the whole-tail diode
Xvbn_a VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ with Xvbn_b a whole tail, so VBN sits at the tail's own Vgs
Xvbn_b VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ doubles the diode gm, which puts the VBN pole above the crossover with both pumps on VBN

* replica half cell, low side held at VCTRL
Xrep_tail_a RT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same tail as the delay cell
Xrep_tail_b RT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second half of the tail
Xrep_in REP VDDA RT VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same pair device as the delay cell
Xrep_dio REP REP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same load as the delay cell
Xrep_bias REP VCTRL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same load as the delay cell

* VBP buffer, a quarter-scale replica with both loads as diodes
* Its 1/gm is the loop resistor that the proportional pump works into, so it
* is scaled down to a quarter of a half cell at the same current density.
Xbuf_tail BT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ quarter of the delay-cell tail
Xbuf_in VBP VDDA BT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest lvt, fully on like the replica pair
Xbuf_dio VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.392 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ W/L a quarter of the load
Xbuf_bias VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.392 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ W/L a quarter of the load

* VBP clamp
* While UP is on, the proportional pump pulls VBP far below VCTRL through the
* quarter-scale buffer, and past about the load overdrive the ring stops. The
* diode holds VBP within one lvt threshold of VCTRL, its well on VCTRL.
Xclamp VBP VBP VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so its leakage at ff 125 C stays near a nanoampere

* current floor and start-up
* Below the floor the sense node rises and sinks VCTRL until the tails carry
* the floor current again. This also leaves the zero-current state at power-up.
Xflr_sense FLR VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one eighth of a tail
Xflr_ref FLR PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 1 uA, so the floor is near 8 uA a tail
Xflr_pull VCTRL FLR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats the HOLD pull-up and a down pump

* HOLD preset, a weak pull-up that the floor holds back
Xhold_inv_p HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
Xhold_inv_n HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ inverter
Xhold_src HSRC PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA pull-up
Xhold_sw VCTRL HOLDB HSRC VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, off-state leakage into VCTRL sets part of the static phase offset at ff 125 C

* wire load
Cwire_vbn VBN VSS 20f
Cwire_vbp VBP VSS 10f
.ends bias_core
