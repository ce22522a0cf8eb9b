# Replica bias generator

## Design

bias_gen sets VBN so that a replica half cell, with its VBP-side load gated by VCTRL, pulls its low side down to exactly VCTRL. A second replica on the same VBN has both loads connected as diodes, and its output is VBP. It is drawn at a quarter of a half cell at the same current density, so VBP is a buffered copy of VCTRL with an output impedance near 19.5 kohm at tt. That impedance is the effective loop resistor that the proportional pump drives.

The replica's pair device does not sit with its gate at VDDA. Its gate is a tap three eighths of the way from VDDA down to VBP, on a string of eight long lvt diodes that draws nanoamperes. In the ring the tails do their work near the crossing point, where their Vds is lower than in a fully switched cell, and at ss -40 C the tail is close to triode there. With the replica tail at a similar Vds, the loop also corrects the tails' drain-voltage dependence, which was most of the supply sensitivity at ss.

The amplifier is a single stage with a complementary input, because VCTRL runs from about 0.45 V (ss) to 1.6 V (ff). Its two five-transistor halves drive one output node, which a 2.5 pF MIM capacitor makes the dominant pole. The nfet pair has an lvt mirror so that it keeps its headroom with VCTRL near 1.6 V, and the pfet_01v8_lvt pair has an nfet mirror. Each half has a small fixed tail from the reference for start-up and a second tail that copies half a ring tail, so the loop's crossover follows the ring's current, as in the published self-biased form. The output drives an lvt pfet into a VBN diode that is a whole tail.

A gate-grounded pfet_01v8 gives a reference of about 10 uA at tt, lower at ss and higher at ff. Four parts are set from it:

| Part | Setting | Purpose |
|---|---|---|
| Current ceiling | 50 x reference through a series pfet above the driver | Bounds the tail current, about twice the ss 300 MHz need |
| Current floor | one eighth of a tail against about 1 uA, sink limited to 20 x reference | Below the floor VCTRL is pulled down until the tails carry the floor current |
| HOLD preset | 10 x reference pull-up on VCTRL while HOLD is high | Brings VCTRL to the floor point from below |
| Amplifier fixed tails | 1 x reference each | Start-up of the self-biased tails |

The floor also does the start-up. At power-up VCTRL follows VDDA through C1, every self-biased current is zero, and the floor pulls VCTRL down until the tails conduct. It stays armed after reset, so if the reference stops and the down pump drives VCTRL toward VDDA, the floor catches it again and the loop can relock without a reset.

### Preset

Under HOLD the pull-up and the floor meet at the floor point, where the ring runs slowly (45 to 75 MHz at tt, about 30 MHz at ss and 150 MHz at ff in the preset runs below). From a discharged C1 (VCTRL at VDDA, the power-up state) the floor brings VCTRL there within 0.2 us at tt and ff and 0.5 us at ss. From ground the pull-up needs up to 1.1 us at ss, where the reference is weakest. RST_N must therefore be held for at least 1.2 us after a reset with the loop running, and 0.5 us at power-up. The point is defined to about 50 mV, because the floor loop hunts slowly against the pull-up.

### VBP clamp

While UP is on, the proportional pump pulls VBP below VCTRL. Once a VBP-biased load carries much more than its share of the tail current, the delay cell's gain falls below what the ring needs and it stops. The clamp compares a copy of the delay cell's load, with its gate on VBP, against three quarters of a tail. Past 1.5 times the load's share the sense node rises and a native (nfet_03v3_nvt) follower sources current into VBP. The follower is native because VBP sits near 1.4 V at ff, where an lvt follower with its body at ground hardly conducts. In lock the sense node sits at ground and the follower has a negative Vgs, so the clamp puts no current on VBP or VCTRL. The earlier clamp, a diode from VCTRL, leaked into C1 at ff 125 C and was too weak at low tail current.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSS | supply | |
| VCTRL | inout | Loop capacitor node. High impedance except while the floor or HOLD acts |
| VBN | output | Tail bias for the ring, the converter and both pumps |
| VBP | output | Load bias, the copy of VCTRL that the proportional pump drives |
| HOLD | input | Active high, 0/1.8 V from a standard cell |

The file also defines bias_core, which is bias_gen with the replica output (REP) and the amplifier input (SENSE) on separate ports. bias_gen ties them together. The stability bench opens the loop between them with a 1 GH inductor and feeds the input through a 1 F capacitor, so the loop gain is T = -v(REP)/v(SENSE). It shorts the break for its transient search of the control window. bias_loop includes the file itself, because no bias_gen is placed in that deck.

## Results

These are first-cut figures from `signoff sim` runs of the block benches on the schematic, made before the loop was closed around it. The bias generator changed after them (quarter-scale VBP buffer, VBP clamp, whole-tail VBN diode, 1.5 pF compensation). The README gives the figures of the current circuit and the run that made them.

| Figure | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| phase_margin_deg (worst) | 53.0 | 57.8 | 66.0 |
| ugb_mhz (lowest) | 5.9 | 8.5 | 8.8 |
| start_us | 0.030 | 0.053 | 0.069 |
| restart_us | 0.65 | 0.91 | 0.37 |

bias_loop only uses points where the replica sits within 20 mV of VCTRL and the floor is off, because VCTRL can't reach the others while the loop is closed. In bias_startup, start_us is the time from HOLD release to the tenth full-swing clock edge after the clkbuf_4. The ring already runs at the floor current while HOLD is high, so this figure is short. In the restart case VCTRL starts at the 300 MHz point and a 10 uA current pulls it toward VDDA. restart_us is the time until VCTRL has made 95 % of its rise to where the floor holds it, and the case counts only if the clock is still full swing 4 us in. That time is set mostly by the 10 uA charging the 20 pF.

## Known limits

- The ceiling follows a pfet reference, which is low at ss and high at ff. That is the wrong way round for the ring, which needs about three times more current at ss than at ff for the same frequency. With enough ceiling for 340 MHz at ss, the ceiling does not bound the peak at tt or ff. There the peak is set only by the 0.45 V end of VCTRL (about 0.8 GHz at tt and 1.26 GHz at ff).
- The VBP clamp holds VBP within one lvt threshold of VCTRL. That is too loose at the low tail current just after HOLD, where the ring can still stall during acquisition (see the integration notes).
- The loop crossover is above 20 MHz over the middle of the window at every corner (41 to 54 MHz at 1.0 V), but it falls toward the high-current end, to about 6 MHz at VCTRL = 0.45 V at tt and about 12 MHz at the ss 300 MHz point. There the driver leaves saturation against the ceiling device, and only the pfet half of the amplifier is working. The worst phase margin is at the low-current end, at 53 degrees. A larger driver, or amplifier tails that follow the tail current, are the next things to try.
- The replica pair gate is at VDDA, so the replica tail has about 0.3 V more Vds than a ring tail at its crossing point.

## Design failures

- The first cut held the N half's mirror on pfet_01v8, which left the nfet pair with about 20 mV of Vds at VCTRL = 1.4 V. The regulation error reached 65 mV there. Going to an lvt mirror and an lvt driver raised the amplifier output above the pair's source, and the error fell to about 5 mV.
- The first series ceiling device sat under the driver, so its own Vsg shrank and the ceiling came out near 57 uA instead of 120 uA. It was moved above the driver.
- With a 0.5 pF compensation capacitor, bias_loop at tt gave 41 degrees at VCTRL = 1.3 V and 22 degrees at 1.6 V. At low current the VBN diode's gm falls and its pole comes in. The capacitor went to 1 pF, and points where the floor acts were taken out of the window.
- vco_range at ss first topped out at 207 MHz, because a ceiling of six times the reference was too low there. At fourteen times, ss reached 380 MHz, but its 300 MHz point was still close enough to the ceiling that the loop crossover fell to about 9 MHz and vco_supply gave 0.34 %/%. At 25 times the sensitivity is 0.29 %/%, which still misses.
- The restart case first took the floor sense node crossing half of VDDA as the moment the floor engaged. At ff the floor holds VCTRL with that node well below half of VDDA, so no figure came out. The case now measures when VCTRL has made 95 % of its rise.
