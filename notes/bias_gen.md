# Replica bias generator

## Design

bias_gen sets VBN so that a replica half cell, with its VBP-side load gated by VCTRL, pulls its low side down to exactly VCTRL. A second replica on the same VBN has both loads connected as diodes, and its output is VBP. It is drawn at a quarter of a half cell at the same current density, so VBP is a buffered copy of VCTRL with an output impedance near 19.5 kohm at tt. That impedance is the effective loop resistor that the proportional pump drives.

The replica's pair device does not sit with its gate at VDDA. Its gate is a tap five fourteenths of the way from VDDA down to VBP. In the ring the tails do their work near the crossing point, where their Vds is lower than in a fully switched cell, and at ss -40 C the tail is close to triode there. With the replica tail at a similar Vds, the loop also corrects the tails' drain-voltage dependence, which was most of the supply sensitivity at ss. The tap is a divider of fourteen equal res_high_po units (0.35 um wide, 73.9 um long, each folded into five segments, about 75 kohm and 1.05 Mohm in all at tt) in a well on VDDA. It carries 0.3 to 1 uA, so its time constant with the tap capacitors is about 0.1 us, and after a supply ramp MID is at its point about 0.5 us after the ramp's end at every corner, before HOLD is released. The divider's bottom end is VBT, the output of a tap buffer: a second quarter-scale copy of the VBP buffer on the same VBN, so VBT moves as VBP does. VBP itself then carries neither the divider's current, which would lift it by about 12 mV at ss, nor the bottom plate of a tap capacitor. A pair of MIM capacitors in the same ratio (11.6 um from MID to VDDA and 8.6 um from MID to VBT, about 0.28 and 0.15 pF) holds the tap's ratio at high frequency, where MID's own wiring would set it. On the drawn block the tap is off by 2.8 % of the ripple at 5 MHz at ss (tap_ac), most of it from MID's 7 fF of wiring to ground.

The amplifier is a single stage with a complementary input, because VCTRL runs from about 0.45 V (ss) to 1.6 V (ff). Its two five-transistor halves drive one output node A, whose dominant pole is a 0.6 pF MIM capacitor to VDDA in series with a 5 kohm res_high_po resistor. The resistor's zero (about 50 MHz) lets the loop cross over near 130 MHz at the 300 MHz point with at least 50 degrees over the control window. The capacitor returns to VDDA, so above the crossover the driver's Vsg, and with it the tail current, holds still while VDDA moves. The nfet pair has an lvt mirror so that it keeps its headroom with VCTRL near 1.6 V, and the pfet_01v8_lvt pair has an nfet mirror. Each half has a small fixed tail from the reference for start-up and a second tail that copies part of a ring tail (an eighth for the nfet half, 0.35 of one for the pfet half, which alone works at the ss operating point), so the loop's crossover follows the ring's current, as in the published self-biased form. The output drives an lvt pfet into a VBN diode that is a whole tail. VBN carries only the ring, the replica, the clamp and floor devices, the converter and the two pumps' copy devices (5.75 um2 of the pumps' gate, against 301 um2 when the pumps mirrored VBN directly).

A gate-grounded pfet_01v8 gives a reference of about 10 uA at tt, 5 uA at ss and 16 uA at ff. These parts are set from it:

| Part | Setting | Purpose |
|---|---|---|
| Current ceiling | 50 x reference through a series pfet above the driver | Bounds the tail current, about twice the ss 300 MHz need |
| Current floor sink | 5 x reference | Limits how fast the floor pulls VCTRL down |
| Amplifier fixed tails | 1 x reference each | Start-up of the self-biased tails |

The floor itself compares one eighth of a tail with about 1.2 uA from a pfet mirror of four long nfets in series with their gates at VDDA (1 x 10 um each). That reference moves by less than 10 % over the corners (3.2 to 3.5 uA in the chain), so the floor sits near 10 uA a tail everywhere. The floor also does the start-up. At power-up VCTRL follows VDDA through C1, every self-biased current is zero, and the floor pulls VCTRL down until the tails conduct. It stays armed after reset, so if the reference stops and the down pump drives VCTRL toward VDDA, the floor catches it again and the loop can relock without a reset.

### Preset

No current floor can serve as the preset. The ring needs about 20 uA a tail to run at ss -40 C, while at ff 125 C 20 uA already gives about 200 MHz. The preset is therefore a swing. Under HOLD a long nfet (7.1 x 10 um, gate at VDDA through a local HOLD buffer) sinks about 110 uA from VCTRL, and an lvt diode of the load's device type (52 x 0.5 um, 104 squares) sources it from VDDA through a 64 x 0.5 um switch. VCTRL settles where that diode carries about 1.1 uA a square. This sits above the swing where the ring stops at ss and below the 300 MHz point at ff, close to the old comparator's point. C1 slews from VDDA at the sink current and then settles on the diode's 1/gm (a time constant near 35 ns), with no gain in the path, so there is nothing to hunt.

The switch is at the diode's source, where its gate sees the whole supply. With the switch between the diode and VCTRL it sits at mid-rail and at ss -40 C barely conducts. Outside HOLD the sink's gate is at ground and the diode's source floats behind the off switch, so the diode passes only the switch's leakage (vctrl_leak at ff 1.98 V 125 C: 0.13 nA into VCTRL in all, run leak_ff under build/dev).

The preset_dev runs of benches/lib/preset.sp on the schematic (runs pre_* under build/dev, tran to 1.2 us) gave:

| Corner | VCTRL at 0.6 us | VCTRL at 1.0 us | Peak-to-peak, 0.9 to 1.2 us |
|---|---|---|---|
| tt_1v80_27c | 1.1757 V | 1.1756 V | 0.7 uV |
| ss_1v62_m40c | 0.8101 V | 0.8095 V | 3.4 uV |
| ff_1v98_125c | 1.5914 V | 1.5914 V | 0.4 uV |

Whole-circuit runs from discharged loop capacitors (VCTRL at VDDA), with the drawn bias generator, gave these points at reset release (0.8 us):

| Run (build/signoff/) | Corner | VCTRL at release | Lowest ring rate over four cycles after release | Settle time |
|---|---|---|---|---|
| w5_lock_tt | tt_1v80_27c | 1.22 V | 129 MHz | 1.01 us |
| w5_lock_ss | ss_1v62_m40c | 0.86 V | 87.5 MHz | 1.21 us |
| w5_lock_ff | ff_1v98_125c | 1.67 V | 180 MHz | 1.29 us |

Those runs are of the comparator preset, which hunted. Before it the ring fell to 48.5 MHz just after release at ss (run w2_lock_ss), under the 50 MHz that the lock measurement asks for, because the point hunted and a first DN-led detector cycle lifted VCTRL further.

### VBP clamp

While UP is on, the proportional pump pulls VBP below VCTRL. Once a VBP-biased load carries much more than its share of the tail current, the delay cell's gain falls below what the ring needs and it stops. The clamp compares a copy of the delay cell's load, with its gate on VBP, against one tail current. Past twice the load's share the sense node rises and a native (nfet_03v3_nvt) follower sources current into VBP. The follower is native because VBP sits near 1.4 V at ff, where an lvt follower with its body at ground hardly conducts. In lock the sense node sits at ground and the follower has a negative Vgs, so the clamp puts no current on VBP or VCTRL.

The proportional pump's DN pulses push VBP the other way. The buffer's quarter tail can take only a quarter of a tail, and the pump's largest legs source 0.52 of one, so without help VBP rose to VDDA on long DN pulses and the ring stopped (the limit cycle at Fref 10 MHz, B 34). The ring's response to VBP is also not monotonic. With VCTRL held at the 200 MHz point and VBP forced (runs vf_* under build/dev), the rate falls only to a minimum 25 to 140 mV above the quiescent VBP and then rises again, by 30 % at tt 0.2 V up, because a weak VBP load lets the swing collapse:

| Corner, VCTRL | Quiescent VBP | VBP at the slowest | Load current there against its share | Rate there |
|---|---|---|---|---|
| tt, 1.1035 V | 1.097 V | 1.125 V | 0.89 | 197.4 MHz |
| ss, 0.6655 V | 0.639 V | 0.70 V | 0.77 | 193.1 MHz |
| ff, 1.6148 V | 1.611 V | 1.75 V | 0.44 | 188.3 MHz |

A DN pulse can therefore slow the ring by only a few percent, and past that VBP must not go, or DN speeds the ring up. The upper clamp compares a copy of the load with 0.35 of a tail, so that it acts once a load would carry less than 0.7 of its share. Its pfet follower (8 x 0.5 um lvt) sits in a well of its own on VBP, because with its body at VDDA it could not sink at ss, where VBP is 0.5 to 0.9 V. The threshold is a compromise. At 0.9 of the share the clamp acted before the slowest point at every corner (the tt 200 MHz point stayed within 197.1 to 200.4 MHz up to 90 uA forced into VBP), but at ff 125 C its sense node sat only 0.16 V above VBP in lock, the follower leaked, VBP sat 35 mV low and pll_lock at ff gave -99.8 ps. At 0.7 VBP sits within 4 mV of its value without the clamp at ff, and the tt 200 MHz point runs up to 9 % fast with 10 uA forced into VBP (runs vst_* and clu_* under build/dev). vbp_sink, the row's bench, holds 1.5 times the pump's largest setting on VBP, and the ring keeps running at 225, 260 and 189 MHz at tt, ss and ff (runs vsk_*).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSS | supply | |
| VCTRL | inout | Loop capacitor node. High impedance except while the floor or HOLD acts |
| VBN | output | Tail bias for the ring, the converter and both pumps |
| VBP | output | Load bias, the copy of VCTRL that the proportional pump drives |
| HOLD | input | Active high, 0/1.8 V from a standard cell |
| REP | output | Replica output, joined to SENSE by the level above |
| SENSE | input | Amplifier input, joined to REP by the level above |

REP and SENSE are separate pins of the drawn block, so that bias_loop can open the loop on the extracted netlist. It does so with a 1 GH inductor between them and feeds SENSE through a 1 F capacitor, so the loop gain is T = -v(REP)/v(SENSE). Every other instance joins the two pins with a net.

## Results

The bias loop, the core's supply rejection and the tap of the present circuit, from `signoff sim` runs on 2026-12-25 with the drawn ring and bias generator extracted (folders under build/dev). The CI run's figures are in the README.

| Figure | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | Runs |
|---|---|---|---|---|
| bias_loop phase_margin_deg | 76.9 | 87.7 | 76.2 | T1_bl_CORNER |
| vco_supply, static (%/%) | 0.082 | 0.004 | 0.078 | T1_sup_CORNER |
| ramp_supply, 5 us after a supply ramp from 0 V (%/%) | 0.090 | 0.027 | 0.084 | T1_ramp_CORNER |
| core_ripple, 5 MHz sensitivity (%/%) | 0.104 | 0.097 | 0.106 | T1_rip_CORNER |
| Replica tap error at 5 MHz, % of the ripple (tap_ac) | 3.07 | 2.77 | 3.39 | T1_tap_CORNER |
| Tap ratio against VDDA less VBP, 0.5 and 1.0 us after a 100 ns ramp from 0 V | 0.346, 0.346 | 0.344, 0.348 | 0.342, 0.341 | tapwatch_CORNER, the T1_ramp decks to 2 us |

The tap error at 10 Hz and 100 kHz is under 0.02 and 0.26 % at every corner. At 5 MHz it is MID's wiring to ground. The ratio after a ramp is read against VBP, which the divider's end at VBT sits a few millivolts above, so it is below five fourteenths by that much. It then follows VCTRL's walk from the preset to the 300 MHz point.

The history of the core's 5 MHz rejection (`make core_ripple`, 20 mV at 5 MHz on VDDA with VCTRL held as an offset from VDDA, as C1 holds it):

| Circuit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| Bias generator of the first whole circuit, schematic | 0.155 %/% | 1.23 %/% | 0.111 %/% |
| Self-biased amplifier and replica tap, schematic, before the drawn wiring | 0.104 %/% | 0.216 %/% | 0.123 %/% |
| Drawn core extracted, 2.5 pF, pumps mirrored from VBN (run base_ripple_ss) | 0.196 %/% | 0.379 %/% | 0.167 %/% |
| Nulling resistor, 0.6 pF, tap capacitors, schematic bias generator with the extracted ring (runs v_f514r) | 0.095 %/% | 0.064 %/% | 0.082 %/% |
| The same drawn and extracted (runs cr_CORNER) | 0.112 %/% | 0.078 %/% | 0.110 %/% |
| Poly tap divider on its own buffer, capacitors doubled, drawn and extracted (runs T1_rip_CORNER) | 0.104 %/% | 0.097 %/% | 0.106 %/% |

At tt and ff the remaining 0.09 to 0.11 %/% does not move with the tap (two fifths and three eighths gave the same figure within 0.001), and it is the same static and at 5 MHz, so it is not the bias loop's speed. At ss the whole circuit adds about 0.04 %/% to the core's figure: both the idle pumps' capacitance on VBP and C2 move VBP away from the buffer's own response to VDDA (0.979 of the ripple at 5 MHz at ss), see rip2 to rip4 under build/dev.

## Known limits

- The ceiling follows the pfet reference, which is low at ss and high at ff. With enough ceiling for 340 MHz at ss it does not bound the peak at tt or ff, where the 0.45 V end of VCTRL sets it.
- The replica tap is steep at ss. On the drawn ring the static sensitivity at ss was 0.256 %/% at a quarter, 0.207 at two sevenths, 0.093 at a third, -0.005 at five fourteenths, -0.038 at four elevenths, -0.113 at three eighths and -0.339 at two fifths (runs v_f*, schematic bias generator), while tt and ff stayed near 0.09. Its position must be checked again after any change of the tails or the ring.

## Design failures

- The tap first sat on fourteen lvt diodes in series (0.42/2 um, each in a well on its own source). At ss -40 C each diode has about 80 mV across it and carries almost nothing, so the string could not set MID after a supply ramp: the tap capacitors and the string's wells kept the ratio that the ramp gave them (0.437 of the swing after the preset at ss, still moving 50 ms later), and 5 us after a ramp from 0 V the ring moved -1.43 %/% for a 1 % supply step at ss (ramp_supply, runs ramp_base_CORNER), against 0.070 and 0.077 at tt and ff. Every bench before had started from an operating point, where the string sits at its ratio. The diodes gave way to a poly divider that carries real current.
- The first poly divider ended on VBP itself. Its current lifted VBP by 12 mV at ss with 1 Mohm in all, and on the drawn block the core's 5 MHz sensitivity at ss read 0.132 %/% (0.125 with the tap capacitors doubled), against 0.098 with the diodes; with 2 Mohm and doubled capacitors it read 0.112 (runs L1_rip_ss, L4_rip_ss and L3_rip_ss in trial worktrees). The same extractions with the divider's end and the tap capacitor moved to a copy of the VBP buffer read 0.095 and 0.092 (runs dec/t_L4tb and dec/t_tb1 under build/dev), so the divider ends on the tap buffer at 1 Mohm.
- The divider's first drawing put the tap capacitors at the block's left edge, 40 um from MID's ends, and VBP's tracks across the whole width. MID had 9.6 fF and VBP 23 fF to ground, and core_ripple at ss read 0.149 %/%. The capacitors now sit under MID's ends and the clamp follower's well at the right edge instead of the left, and with the divider and the capacitor plate on VBT, MID has 6.9 fF and VBP 11.5 fF to ground.
- The tap's error at 5 MHz was only ever run on the schematic (0.14 %). On the drawn diode tap it was 6.6 % of the ripple at ss, set by MID's wiring to ground, and 8.5 % even at 10 Hz, where the string barely conducts at ss (tap_ac, run base_tap_ss). tap_ac now runs on the drawn block.

- With the pumps off VBN, a 0.6 pF compensation capacitor alone gave a crossover of 80 MHz and 77 MHz at the 300 MHz point, but only 28 to 35 degrees at the low-current end of the window (runs r_bl_t25), where the VBN pole falls while the fixed start-up tails keep the amplifier's gm. A 1.25 pF capacitor gave 41 to 45 degrees. A 5 kohm nulling resistor in series with 0.6 pF gave 53 to 67 degrees with the crossover near 130 MHz (runs v_rz5).
- The tap at two fifths was chosen on the schematic ring (0.061 %/% at ss), but the extracted ring needs VCTRL about 80 mV lower for 300 MHz at ss, where the tap is steep, and the drawn core gave -0.34 %/% static and 0.39 %/% at 5 MHz there. The tap went to five fourteenths. Fourteen diodes of 8 um length made the block 160 um wide, so they went to 2 um, and one capacitor pair of unequal size replaced the row of equal units.

- The upper clamp at 0.9 of the load's share leaked through its follower at ff 125 C in lock (above), which made the proportional path one-sided and put pll_lock's offset at ff at -99.8 ps.
- A first upper clamp acted at half the load's share. With current forced into VBP at the tt 200 MHz point the ring then ran up to 37 % fast (275 MHz at 60 uA). At 0.8 of the share it still ran 9 % fast; at 0.9 within 1.4 %. The follower then had its body at VDDA and held VBP at ss only at 0.26 V above the quiescent point, with the ring 29 % fast.
- An nfet sink driven through two mirrors from the clamp's deficit current (twenty times) did sink at ss, but the clamp loop oscillated with C2 (VBP swinging by 0.4 V under 40 to 90 uA), so the follower stayed and went into its own well.
- The diode preset first had transmission gates between the diode and VCTRL. The drop across them at the sink current put the preset 0.11 to 0.2 V low, and at ss, where the gates sat at mid-rail, C1 was still moving after 1 us. The switch went to the diode's source.
- The floor's pfet reference spread 2.2 times from ss to ff, and the ring at the floor ran at 16.7 MHz at ss, not full swing, with the clamp's extra load (make bias_restart). The flat nfet reference gives 30.1, 68.4 and 140.8 MHz at ss, tt and ff. At a fixed tail current the ring's rate spreads about 4.7 times from ss to ff, so no floor current keeps it both above 50 MHz at ss and below 200 MHz at ff.
- The pfet half of the amplifier followed half a ring tail. With the proportional pump's legs on VBN, its crossover reached 1 GHz at VCTRL 0.8 V at the ff 1.98 V -40 C crossing, with 42 degrees. A quarter tail gave 56 degrees there and 0.35 of a tail 51 (runs bl_x in trial worktrees). The quarter went into a CI run, where the core's 5 MHz sensitivity (core_ripple) rose to 0.124 %/% at ss and 0.1235 at ff against the row's 0.12, so the row failed. At ss the pfet half's gain was the cause (0.35 of a tail gave 0.108, half a tail 0.095). At ff it was the clamp follower's well on VBP (24 um: 0.1235, 12 um: 0.1175, 8 um: 0.113). The block now has 0.35 of a tail and an 8 um follower: 0.111, 0.098 and 0.113 %/% at tt, ss and ff (runs cr8_* in a trial worktree), and 50.4 degrees at the ff 1.98 V -40 C crossing (bias_loop, run blx in the same worktree), where the earlier design had 40.1.
- The first preset was the floor point, reached by a 5 uA pull-up on 29 pF. A 10 x pull-up made it fast, but the ring was stopped at the floor at tt and ss (the floor current, set from the pfet reference, was four times weaker at ss), so HOLD could have waited for VCO edges for ever. A floor from a long nfet with its gate at VDDA spread less but still could not serve both ss and ff, which led to the swing comparator.
- An unlimited floor sink brought VCTRL from VDDA down to 0.2 V at ss before the slow floor loop caught it, running the ring at its ceiling during reset. The sink is now limited to five times the reference.
- The preset comparator of four squares against 1.4 to 2.6 uA, with a 1 um inverter, hunted by 0.31 V at tt in the drawn block and let the ring fall under 50 MHz after release at ss. Three comparator sizes (six, five and four squares) had moved the ss figure only between 42.9 and 48.6 MHz. The cause was the comparator's delay, not its threshold. Twice its current and a short inverter cut the hunt to about 20 mV on the schematic and to about 0.1 V on the drawn block, and pll_lock locks at every corner (runs w5_lock_*).
- The first push-pull had long narrow switches, and its pull-up ran out of headroom 0.5 V below VDDA, so the preset took over 1 us from below. Wider 0.5 um switches fixed it.
- The clamp at 1.5 times the load's share cut the proportional pump's up kicks so much that pll_lock at tt fell into a limit cycle (VBP thrown to 1.7 V, 180 to 415 MHz). At twice the share tt locked in 1.2 us after release.
- With the amplifier's self-biased tails at half a ring tail each, bias_loop gave 38.8 degrees at tt (schematic). A 2.5 pF capacitor restored 50 degrees, the drawn wiring took it back to 44.7, and the nfet half's tail went to a quarter (46.2) and then an eighth (47.9). At the ff 1.98 V -40 C crossing the low-current end still had 36 degrees, because the fixed start-up tails kept the crossover up while the VBN pole fell. Halving the fixed tails gave 46 degrees there and 58 to 65 degrees at the locked corners, but then the bias did not start within 0.4 us of a 100 ns supply ramp at ss (bias_startup printed no start_us), so the fixed tails are back at the reference and the crossing stays on the pending list.
- A 3.2 pF capacitor was tried for the margin, but the drawn array's straps are placed for 17.5 um units, so the layout did not match. The margin came from the tails instead.
- The first cut held the N half's mirror on pfet_01v8, which left the nfet pair with about 20 mV of Vds at VCTRL = 1.4 V. The regulation error reached 65 mV there. Going to an lvt mirror and an lvt driver raised the amplifier output above the pair's source, and the error fell to about 5 mV.
- The first series ceiling device sat under the driver, so its own Vsg shrank and the ceiling came out near 57 uA instead of 120 uA. It was moved above the driver.
- With a 0.5 pF compensation capacitor, bias_loop at tt gave 41 degrees at VCTRL = 1.3 V and 22 degrees at 1.6 V. At low current the VBN diode's gm falls and its pole comes in. The capacitor went to 1 pF, and points where the floor acts were taken out of the window.
- vco_range at ss first topped out at 207 MHz, because a ceiling of six times the reference was too low there. At fourteen times, ss reached 380 MHz, but its 300 MHz point was still close enough to the ceiling that the loop crossover fell to about 9 MHz and vco_supply gave 0.34 %/%. At 25 times the sensitivity is 0.29 %/%, which still misses.
- The restart case first took the floor sense node crossing half of VDDA as the moment the floor engaged. At ff the floor holds VCTRL with that node well below half of VDDA, so no figure came out. The case now measures when VCTRL has made 95 % of its rise.
