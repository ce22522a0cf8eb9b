* PITRO replica bias generator

* The replica output REP and the amplifier input SENSE are separate pins, so
* that the stability bench can open the loop between them on the drawn block.
* The level above joins them.
.subckt bias_gen VDDA VSS VCTRL VBN VBP HOLD REP SENSE

* reference current
Xref_src NREF VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate at ground, about 10 uA at tt and tracks the pfet corner
Xref_dio NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for mirror matching
Xref_pmir PREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copies the reference into the pfet side
Xref_pdio PREF PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet mirror master at 10 uA

* amplifier, nfet input half
* Each half has a fixed tail for start-up and a second one that follows the
* ring's tail current, so the loop's crossover moves with the ring's current
* and stays well above the 5 MHz ripple band at every corner.
Xan_tail ANT NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA for start-up; at 5 uA the bias did not start within 0.4 us of a 100 ns ramp at ss
Xan_tail_vbn ANT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eighth of a ring tail; half a tail left 44.7 degrees and a quarter 46.2 with the drawn wiring
Xan_in1 ANM VCTRL ANT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide for weak inversion, reaches down to about 0.8 V
Xan_in2 A SENSE ANT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xan_in1
Xan_ld1 ANM ANM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt leaves the pair headroom with VCTRL at 1.6 V
Xan_ld2 A ANM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xan_ld1

* amplifier, pfet input half
Xap_tail APT PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA for start-up, as Xan_tail
Xap_copy APB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18  $ 0.35 of a ring tail into the pfet mirror; half a tail crossed over near 1 GHz at ff 1.98 V -40 C with 42 degrees, and a quarter let the core's 5 MHz sensitivity at ss reach 0.124 %/%
Xap_mdio APB APB VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror master
Xap_tail_vbn APT APB VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ short for a low Vdsat, the pair leaves 0.15 V at ss
Xap_in1 APM VCTRL APT VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt covers VCTRL down to 0.45 V
Xap_in2 A SENSE APT VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to Xap_in1
Xap_ld1 APM APM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
Xap_ld2 A APM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xap_ld1

* dominant pole with a nulling resistor
* The zero at about 50 MHz lets the loop cross over near 130 MHz at the 300 MHz
* point with 50 degrees or more over the window, so VBN follows 5 MHz ripple.
* The capacitor returns to VDDA, so the driver's Vsg holds above the crossover.
Xrz A CZ VSS sky130_fd_pr__res_high_po_0p35 l=3.4  $ about 5 kohm, zero at 1.5 times the low-current end's crossover
Xcomp CZ VDDA sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5  $ about 0.6 pF; 2.5 pF held the crossover at 17 to 31 MHz

* VBN driver with current ceiling
Xlim DRV PREF VDDA VDDA sky130_fd_pr__pfet_01v8 W=200 L=2 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58  $ ceiling at 50 times the reference, twice the ss 300 MHz need, so the loop keeps its gain there
Xdrv VBN A DRV VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt keeps the amplifier output above the nfet pair, twice the width for the whole-tail diode
Xvbn_a VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ with Xvbn_b a whole tail, so VBN sits at the tail's own Vgs
Xvbn_b VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ doubles the diode gm, which puts the VBN pole above the crossover with both pumps on VBN

* replica half cell, low side held at VCTRL
Xrep_tail_a RT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same tail as the delay cell
Xrep_tail_b RT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second half of the tail
Xrep_in REP MID RT VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same pair device as the delay cell

* replica pair gate five fourteenths down the swing
* The ring's tails spend their switching time near the crossing point, where
* their Vds is lower than with the gate at VDDA. The replica tail is put at a
* Vds between the two, so that the loop also corrects the tails' drain-voltage
* dependence, which sets most of the supply sensitivity at ss. The tap is steep
* there, while tt and ff hardly depend on it. Fourteen equal poly units split
* VDDA to VBT and carry 0.3 to 1 uA, so the tap reaches its point within about
* 0.5 us of any supply ramp at every corner. Their well sits on VDDA, which
* moves as the swing's top does. Capacitors in the same ratio hold the tap at
* high frequency, where MID's wiring would set it.
Xtap_1 VDDA MD1 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ about 75 kohm, five folds of the drawn unit; 1 Mohm in all settles the tap in about 0.1 us
Xtap_2 MD1 MD2 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_3 MD2 MD3 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_4 MD3 MD4 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_5 MD4 MID VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_6 MID MD6 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_7 MD6 MD7 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_8 MD7 MD8 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_9 MD8 MD9 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_10 MD9 MD10 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_11 MD10 MD11 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_12 MD11 MD12 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_13 MD12 MD13 VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_14 MD13 VBT VDDA sky130_fd_pr__res_high_po_0p35 l=73.86  $ equal divider unit
Xtap_top MID VDDA sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6  $ 9/5 of Xtap_bot with the plate edges counted, about 0.28 pF; at half this MID's 7 fF of wiring to ground put the tap 4 % off at 5 MHz
Xtap_bot MID VBT sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6  $ the five-fourteenths point with Xtap_top, on VBT so that VBP carries no plate
Xrep_dio REP REP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same load as the delay cell
Xrep_bias REP VCTRL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same load as the delay cell

* VBP buffer, a quarter-scale replica with both loads as diodes
* Its 1/gm is the loop resistor that the proportional pump works into, so it
* is scaled down to a quarter of a half cell at the same current density.
Xbuf_tail BT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ quarter of the delay-cell tail
Xbuf_in VBP VDDA BT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest lvt, fully on like the replica pair
Xbuf_dio VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.392 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ W/L a quarter of the load
Xbuf_bias VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.392 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ W/L a quarter of the load

* tap buffer, a copy of the VBP buffer that carries the divider and Xtap_bot
* Its output moves with VBP, so the tap stays five fourteenths down the swing,
* while VBP keeps neither the divider's current, which would lift it about
* 12 mV at ss, nor the capacitor's bottom plate.
Xtb_tail TBT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xbuf_tail
Xtb_in VBT VDDA TBT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as Xbuf_in
Xtb_dio VBT VBT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.392 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as Xbuf_dio
Xtb_bias VBT VBT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.392 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as Xbuf_bias

* VBP clamp
* A copy of the VBP-biased load is compared with one tail current. While UP
* pulls VBP so far down that a load would carry twice its share, the ring's
* gain falls toward stall, so the sense node rises and a native follower
* holds VBP there. In lock the sense node sits at ground and the follower is
* off, so the clamp puts no current on VBP or VCTRL. At 1.5 times the share
* the clamp cut the proportional path's up kicks so much that the loop at tt
* fell into a limit cycle.
Xcl_sense CLS VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ copy of a delay-cell load
Xcl_ref_a CLS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ with Xcl_ref_b one tail
Xcl_ref_b CLS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second half of the tail
Xcl_pull VDDA CLS VBP VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ native, so it still follows with VBP near 1.4 V at ff and its source high above the substrate

* VBP upper clamp
* A proportional pump's long DN pulse sources more than the buffer's quarter tail can
* take. VBP then rises, and only its first few tens of millivolts above the quiescent
* point slow the ring: once a load carries less than about 0.8 of its share at ss
* (0.9 at tt), the swing collapses and the ring runs faster, so a DN pulse would speed
* it up. A load copy is compared with 0.35 of a tail, so once a load would carry less
* than 0.7 of its share the sense node falls and a pfet follower sinks VBP there. In
* lock the sense node sits above VBP and the follower is off; at 0.8 or 0.9 of the
* share it sat too close at ff 125 C and the follower's leakage pulled VBP 35 mV
* down. The follower sits in a well of its own on VBP, because with its body at VDDA
* it could not sink at ss, where VBP sits at 0.5 to 0.9 V; a mirror-driven nfet sink
* oscillated with C2.
Xcu_sense CLU VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ copy of a delay-cell load
Xcu_ref CLU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 nf=1 ad=0.81 as=0.81 pd=6.78 ps=6.78  $ 0.35 of a tail, 0.7 of a load's share
Xcu_sink VSS CLU VBP VBP sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.5 um leaks less at ff; its well is capacitance on VBP, and at 24 um the core's 5 MHz sensitivity at ff reached 0.124 %/%

* current floor and start-up
* Below the floor the sense node rises and sinks VCTRL until the tails carry
* the floor current again. This also leaves the zero-current state at power-up.
* The floor's reference comes from long nfets with their gates at VDDA, which hold
* it within 10 % over the corners. The pfet reference spread 2.2 times, and no
* floor from it was both under 200 MHz at ff and running at ss.
Xflr_sense FLR VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one eighth of a tail
Xflr_ref FLR FND VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.75 L=8 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08  $ about 1.2 uA, so the floor is near 10 uA a tail at every corner
Xflr_pdio FND FND VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror master
Xflr_n1 FND VDDA FN1 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four long nfets at VDDA give 3.2 to 3.5 uA over the corners
Xflr_n2 FN1 VDDA FN2 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series unit
Xflr_n3 FN2 VDDA FN3 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series unit
Xflr_n4 FN3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series unit
Xflr_pull VCTRL FLR FLS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats the HOLD pull-up and a down pump
Xflr_lim FLS NREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ five times the reference; the floor loop is slow at low current, and a stronger sink overshot far below the floor

* HOLD preset
* Under HOLD a sink pulls VCTRL down from VDDA into a diode of the load's device type,
* which holds it where a load carries about 1.4 uA a square. That point sits above the
* swing where the ring stops at ss -40 C and below the 300 MHz point at ff 125 C.
* C1 settles on the diode's 1/gm with no gain in the path, so VCTRL at release is one
* point whatever the release phase; a comparator here hunted by 35 mV. The diode's
* switch is at its source, where its gate sees the whole supply even at ss -40 C;
* between VCTRL and the diode it would sit at mid-rail and barely conduct there.
* The sink is a long nfet with its gate at VDDA, whose current spreads less over the
* corners than the pfet reference.
Xhold_inv_p HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
Xhold_inv_n HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ inverter
Xhold_buf_p HOLDA HOLDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ HOLD again, on VDDA, for the sink gate
Xhold_buf_n HOLDA HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as Xhold_buf_p
Xpre_snk VCTRL HOLDA VSS VSS sky130_fd_pr__nfet_01v8 W=7.1 L=10 nf=1 ad=2.06 as=2.06 pd=14.78 ps=14.78  $ 107 to 116 uA over the corners, so C1 reaches the preset within 0.5 us
Xpre_sw PS HOLDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ drops about 25 mV at the sink current; long, to leak little outside HOLD
Xpre_dio VCTRL VCTRL PS VDDA sky130_fd_pr__pfet_01v8_lvt W=52 L=0.5 nf=1 ad=15.08 as=15.08 pd=104.58 ps=104.58  $ 104 squares, so the preset sits at 1.18, 0.81 and 1.59 V at tt, ss and ff as the comparator's did
.ends bias_gen
