# Charge pump

## Design

cp is a current-steering pump that makes its own bias from a small copy of the delay-cell tail. VBN drives only the copies, nfet_01v8 devices at the tail's length (L = 0.5) and current density: a base copy that is always on and three legs that switches in their drains add (S0 to S2). The integrating pump has a 1.5 um base and its 4.25 um boost leg on S0 (two minimum legs on S1 and S2 stay off), and the proportional pump a 2.25 um base with legs of 0.75, 1.5 and 3 um. Everything else in the pump runs from the copied current, so the bias loop in bias_gen no longer sees the pump mirrors on VBN. The two pumps used to put 301 um2 on VBN, and now they put 7.1 um2 there.

The copy current flows out of a pfet_01v8_lvt diode, which sets the local pfet bias VPB. From VPB, a reference pfet feeds an nfet diode that sets VNB, and the source mirror copies the same pfet. So the source is Xsrc against Xpref and the sink is Xsink against Xnref. The diode that takes the copy current cancels out of the up/down ratio, which is why it can be short (L = 1.5) and light on VPB. The mirrors are sized for matching. The pfet pair is 27/3 lvt per unit of gain and the nfet pair is 12/8, long enough to give the nfets enough overdrive for good matching at the low current.

The pump current is set by the instance parameter `ratio`, the pump current over the tail current I_D. The copy gives kcopy x I_D (0.156, measured at tt on the real ring), and the mirrors scale it by ratio / kcopy through their widths. Any value works, so the loop can move it by 30 % either way without a new schematic. The copy's narrow width costs it about a tenth of its geometric share (1.5 / 8 = 0.19), and the short diode moves the mirror ratio by a few percent more, so kcopy is a measured number. Across the corners the ratio stays within -2 % and +6 % of its tt value at both 0.19 and 0.40 (table below), because the copy tracks the tail's length and density.

On the integrating pump S0 is BOOST. It switches in the boost leg, in parallel with the copy, so the copied current and both pump currents go up by about four. Each switch sits in its leg's drain, away from VBN. On the proportional pump S0 to S2 come from the divider logic's prop_leg, so that its current follows B in quarters of its B = 12 value (three quarters of base, legs of one, two and four quarters). At B = 12 the base and S0 are on, and the copies give about 0.318 of I_D (twice the 1.5 um copy less a little narrow-width loss on the 0.75 um leg, from a DC run of the copies at tt). The other settings give 0.76, 1.25, 1.49 and 1.79 times the B = 12 current in the same DC run (nominal 0.75 to 1.75). The legs' switches are static, so their settling does not matter. When BOOST changes, both pump currents are within 5 % of their final values after 100 ns. The slowest node is VPB, whose gate load is mostly the two matched pfets, and the slowest case is the sink at ff after BOOST falls.

The cascode gates come from two small legs that hang from VPB alone. One feeds VCN through a long nfet diode, and the other mirrors that current into an lvt pair that sets VCP. Neither leg needs the pump's own reference to start, so the local bias has no zero-current state besides VBN's own. The pfet cascodes are wide (gain x 48 / 1) so that they stay saturated with OUT at 1.57 V at ff, where the source has only 0.41 V of room.

UP asserted sinks current from OUT, so VCTRL falls and the VCO speeds up. DN asserted sources current into OUT. Both currents are steered, never switched off. Between pulses the sink and the source both run into the replica node REP, which a unity-gain buffer holds at OUT, so switching shares almost no charge with OUT. The steering switches are nfet_01v8 2/0.35 on UP and UPB and pfet_01v8_lvt 2/0.35 on DN and DNB, so UP equals UPB and DN equals DNB in gate load. The down switches were 6 um for the old 110 uA pump at ss and are back at 2 um for the small pump (see the design failures). The buffer has a complementary input as before. Its tails now come from VNB and VPB at half the pump current each, and a 0.8 pF MIM on REP is the dominant pole.

The two instances in pll_core are:

```
Xcpi VDDA VSS up upb dn dnb vbn BOOST VSS VSS vctrl cp ratio=0.19
Xcpp VDDA VSS up upb dn dnb vbn LEG0 LEG1 LEG2 vbp cp ratio=0.31 kcopy=0.318 wbase=2.25 wleg0=0.75 wleg1=1.5 wleg2=3
```

BOOST and LEG0 to LEG2 come from the divider logic through sky130_fd_sc_hd__buf_2 cells. The proportional pump measures 0.30 of I_D at tt at B = 12 (iprop in the model bench's parameter stage), not its nominal 0.31, because kcopy is a calculated share.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSS | supply | |
| UP, UPB | input | Sink steering, UPB the complement of UP |
| DN, DNB | input | Source steering, DNB the complement of DN |
| VBN | input | Delay-cell tail bias, drives the copies only |
| S0, S1, S2 | input | Switch in the legs; BOOST on S0 of the integrating pump, prop_leg on the proportional pump; tie to VSS when unused |
| OUT | inout | VCTRL for the integrating pump, VBP for the proportional pump |

| Parameter | Default | Function |
|---|---|---|
| ratio | 0.19 | Pump current over I_D with the copies that kcopy describes; 0.19 for the integrating pump, 0.31 for the proportional pump |
| kcopy | 0.156 | Share of I_D in those copies |
| wbase, wleg0, wleg1, wleg2 | 1.5, 4.25, 0.42, 0.42 | Widths of the base copy and the legs on S0 to S2 |

## Results

All figures are schematic. cp_match puts bias_gen and the vco on a forced control voltage, finds the 300 MHz point with a search on short transients of the ring, and takes I_D as a quarter of the ring's supply current there. The pump currents then come from operating points at that voltage: the integrating pump (ratio 0.19) with UP or DN asserted, the same at OUT = 0.45 V and 1.6 V for the low and high figures, the proportional pump (ratio 0.30 since the loop's last change, 0.40 in the table's runs) on the same VBN, and the integrating pump again with BOOST high. The idle supply current is taken with both switches on the replica, each pump on its own supply, and the leakage into OUT is taken in the same state at the 300 MHz point and at 1.6 V. pfd_cp runs two more integrating pumps on its stand-in bias (40 uA into an 8/0.5 tail), one with UP held and one with DN held, steps their BOOST up at 240 ns and down at 400 ns, and prints the largest error of either current 100 ns after either edge (boost_settle_pct). bias_loop prints the worst phase margin of the bias amplifier and the pump buffer together.

The search started from first guesses set on the schematic ring, 1.036 V at tt and 1.56 V at ff, where the drawn ring did not run within the 40 ns window, so every sample spent one of its four transients on a dead point and stopped 0.03 to 0.3 MHz from 300 MHz. It now starts at the drawn core's points (0.975, 0.541 and 1.47 V), takes one step on a typical Kvco of -800 MHz/V, then secant steps, and stops once it is within 0.1 MHz: one to three transients a sample instead of four. The nominal mismatch at tt stayed at 0.041 % (runs cpm_CORNER under build/dev, 2026-12-24).

Runs cp6_match_tt, cp6_match_ss, cp6_match_ff, cp6_pfd_tt, cp6_pfd_ss, cp6_pfd_ff, cp6_bias_tt, cp6_bias_ss and cp6_bias_ff under build/signoff/, nominal:

| Figure | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| vctrl_v (300 MHz) | 0.975 | 0.543 | 1.472 |
| id_ua (I_D at 300 MHz) | 61.3 | 94.3 | 35.6 |
| i_up_ua / i_dn_ua (integrating) | 11.62 / 11.61 | 17.47 / 17.47 | 7.14 / 7.13 |
| ratio_int | 0.189 | 0.185 | 0.201 |
| i_prop_up_ua / i_prop_dn_ua | 24.50 / 24.49 | 36.89 / 36.90 | 15.02 / 15.00 |
| ratio_prop | 0.399 | 0.391 | 0.422 |
| i_boost_up_ua / i_boost_dn_ua | 46.97 / 46.98 | 69.82 / 71.75 | 27.70 / 27.21 |
| boost_gain (cp_match) | 4.04 | 4.05 | 3.85 |
| mismatch_pct | 0.04 | -0.01 | 0.23 |
| mismatch_low_pct (0.45 V) | -0.06 | -0.05 | -0.06 |
| mismatch_high_pct (1.6 V) | 10.4 | 146 | 0.56 |
| prop_mismatch_pct | 0.04 | -0.01 | 0.13 |
| idle_ua, integrating | 52.9 | 69.0 | 33.0 |
| idle_prop_ua | 90.4 | 117.0 | 55.7 |
| leak_out_na (300 MHz point) | -0.0002 | 0.0005 | -0.016 |
| leak_top_na (1.6 V) | -0.002 | -0.002 | -0.022 |
| boost_settle_pct (pfd_cp) | 1.7 | 1.0 | 3.5 |
| boost_gain_up / dn (pfd_cp) | 4.07 / 4.07 | 4.30 / 4.30 | 3.88 / 3.88 |
| zero_charge_phase_ps (pfd_cp) | -2.0 | -0.4 | 28.6 |
| phase_margin_deg (bias_loop) | 64.2 | 69.0 | 70.7 |
| pump buffer margin, worst (bias_loop) | 83.7 | 87.7 | 83.4 |

This table predates two later changes, the down switches back at 2 um and the proportional pump at 0.30. With the proportional pump at 0.27 and the narrow switches, pfd_cp's zero-charge phase is -11.7, -2.9 and -5.6 ps at tt, ss and ff (runs pfdcp2_CORNER under build/dev), and 30 samples of cp_match give a mean +/- 3 sigma of -3.38 to 4.08 % at tt (runs cpm_CORNER). The README has the CI run's figures.

The 30-sample run at tt (run cp7_match30_tt) gave a mismatch_pct mean of -0.09 % and a sigma of 1.10 %, so mean +/- 3 sigma spans -3.39 to 3.21 % against the limit of 8 %. The proportional pump's sigma was 0.72 %. The same samples show the random spread of the pump current itself, which the mismatch figure does not: ratio_int had a sigma of 0.011 (about 6 % of 0.19) and the boost gain a sigma of 0.18 (3.60 to 4.43 over the 30 samples), both set by the small copy devices on VBN.

The high figures at tt and ss are not real operating points. There the source has 0.2 V or less of room, and the control voltage never gets near 1.6 V at those corners.

With the switches on the replica, one pump draws its reference leg, the steered pump current, the buffer tails and the copy, about 4.5 times its pump current in all. The two pumps together draw 143 uA at tt, over the 100 uA that the supply budget gives them, though far below the 0.5 mA of the first pump pair.

## Loop capacitor

loop_cap holds C1 from VCTRL to VDDA as 16 cap_mim_m3_1 units of 30 x 30 um, about 29 pF at tt. The top plate is VCTRL and the bottom plate is VDDA. C2 is one 15.5 x 15.5 um unit from VBP to VDDA, about 0.5 pF, which with the 19.5 kohm of the VBP buffer puts a pole near 16 MHz. The first cut had 11 units and 1 pF. The count now follows the measured loop gains (see the integration notes).

## Held pulses

The buffer can sink or source only about half the pump current when one input pair is off, so a long UP or DN pulse drives REP toward a rail. With the first pump (1 x I_D) REP moved 0.4 to 0.5 V in a 40 ns pulse and came back within 10 mV of OUT in 15 to 40 ns. The drift and the recovery both scale with the pump current, which is now about a fifth of that, and they have not been measured again. The only cost is a small charge-sharing step at the next switching during acquisition. bias_loop prints the DC loop gain with UP or DN held for reference.

## Open items

- Both currents are within 3.5 % of their final values 100 ns after BOOST changes, on pfd_cp's 40 uA stand-in bias. The sink after BOOST falls at ff is the slowest case. A smaller matched pfet pair would be faster but would widen the random mismatch.
- The two pumps draw 143 uA at tt against a budget of 100 uA. Halving the buffer tails would save about 18 uA. The reference leg and the steered current can't be removed without losing the matched mirror.
- With BOOST high at ss the boosted sink is about 3 % below the boosted source at the 300 MHz point, because the sink stack runs short of room at 0.54 V with four times the current. At ff the boost is 3.85 times.
- pfd_cp's zero-charge phase at ff is 28.6 ps (run cp6_pfd_ff), against 21.0 ps with the first pumps (w5_pfd_ff in the detector notes). The detector now drives two pumps in pfd_cp, as in the loop, where the first bench had three, and the pump current is a fifth of what it was. The detector's output timing has not been looked at again.
- The proportional pump carries a boost leg it never uses (2.1 um2 on VBN).
- The pump current over I_D has a random sigma of about 6 % and the boost gain one of about 4.5 % (run cp7_match30_tt), because the copy and the boost leg hold only 0.75 and 2.1 um2. Larger copies would cut this at the cost of gate on VBN.

## Design failures

The first eight entries concern the first pump, which mirrored VBN directly.

- The first mirror used pfet_01v8, whose Vsg is 1.25 V at tt and 1.35 V at ss. That left VPB at 0.27 V at ss, too low for the nfet reference stack and its cascode (seen in a DC sweep of the pump at each corner). The mirror moved to pfet_01v8_lvt at 60/2.
- With two-high 18/0.5 stacks, cp_match at ss gave a sigma of 2.19 % and a mean of 1.75 %, so mean + 3 sigma was 8.3 % and the row missed. The nfet stacks carry most of the random error because they sit at only about 0.1 V of overdrive. Four-high 36/0.5 stacks brought the sigma to 1.47 %.
- The same run showed a systematic 1.7 % at ss. The pfet_01v8 steering switch needs about 1 V of Vsg when cold, so the source cascode drain sat near 1.05 V whatever OUT was and the cascode was close to triode. The switches moved to pfet_01v8_lvt, and the cascodes to L = 1 to cut their DIBL. The ss figure fell to 0.2 % at the old operating point.
- The first replica buffer (pairs at L = 0.5, mirrors at L = 1) had 30 dB of loop gain mid-window and 12 to 24 dB at the ends. Doubling the lengths raised the middle to 35 dB. The ends stayed at 12 to 31 dB, because there the pump's own output conductance loads REP as its cascodes leave saturation.
- The first cp_buffer_loop showed no loop gain after the first point, because `alter` of a source's DC value also cleared its AC magnitude. The deck now sets `ac=1` again after each change.
- ngspice keeps `let` vectors in the plot of the last analysis, so a loop that runs `op` loses its counters. cp_match keeps its results in `set` variables instead.
- The first whole-circuit run from discharged loop capacitors stopped at ss with UP held and VCTRL still: the integrating pump carried no current. The sink cascode's gate VCN came from a pfet mirrored off VPB, and VPB in turn needs the reference leg, whose cascode is biased by VCN. That loop has a stable zero-current state, and it stayed there when VBN rose from zero. The VCN source was moved to a leg set straight from VBN.
- The down switches were 2 um wide, like the up switches. At ss -40 C and 110 uA such a switch needed a Vsg of 1.3 V, which held its source (src_drn) at 1.31 V with OUT at 0.54 V and left the source mirror with 0.24 V across it, in triode, while the reference device had 0.36 V. The pump was 6.9 % strong on UP at the 300 MHz point, and once the loop locked at ss its static phase offset was -62.6 ps (run w3_lock_ss). At 6 um the mismatch at ss is -0.8 % (run w4_cp_ss), at the window's 0.45 V end it went from 28 % to -3.4 %, and pll_lock gave 10.6 ps at ss (w5_lock_ss). The pfd's DN drivers were doubled for the wider gates.

The entries below concern the pump with its own bias. Where no run is named, they were seen in DC and transient runs of the pump alone on a stand-in tail at each corner, outside signoff.

- The first local bias took the VCP cascode gate from a pfet_01v8 device in triode above an lvt diode, as the first pump did with two lvt devices. With a pfet_01v8 top device the diode's Vsg is too small to push the top into triode, so VCP sat about 0.3 V too low and the source cascode left saturation. Both devices of that leg are now lvt.
- The first copy scaled its own width with ratio (4 x ratio um). At ratio 0.19 that is 0.76 um, and the narrow-width effect cut its current well below its share, while the wider boost leg was hardly affected, so the boost came out well above four. The copy is now fixed at 1.5 um, ratio scales the mirrors instead, and kcopy holds the measured share.
- With a dense lvt mirror (12/8 per unit of gain) the copy diode needed so much Vsg with the boost on at ss that VPB fell to about 0.1 V and put the copy into triode, so the boost fell well short of four there. The mirror moved to low density (27/3, and the diode at the same density), which keeps VPB near 0.5 V in that case.
- With narrow pfet cascodes (gain x 12) the source cascode was in triode with OUT at 1.57 V at ff, and the sink mirror also ran in triode because VCN sat only a few mV above VNB. The mismatch there was several percent. Cascodes of gain x 48 and a VCN diode at L = 8 brought it to 0.23 % (run cp6_match_ff).
- With an nfet pair of 6/8 per unit of gain the sink's Vdsat reached 0.53 V with the boost on at ss, and cp_match gave a boosted sink of 60.9 uA against a boosted source of 75.9 uA at 0.54 V (run cp1_match_ss). At 12/8 the two came to 69.8 and 72.4 uA (run cp3_match_ss).
- A 36/4 lvt pair gave the best matching tried, but VPB then carried far more gate and the sink needed nearly twice the 100 ns to settle after BOOST fell at ff. The pair is 27/3, and the copy diode, the buffer's pfet tail and the VCN leg source are short, because only the matched pair needs area. pfd_cp then gives 3.5 % or less 100 ns after either edge (runs cp6_pfd_tt, ss, ff).
- The first pfd_cp boost check compared the current 100 ns after BOOST fell with the current 120 ns after it, which had not settled yet. It read 5.6 % at ff (run cp5_pfd_ff), while against the current before the boost the same waveform was 8.3 % off. The check now compares against the current before the boost.
- The down switches stayed at 6 um, the width they had for a 110 uA pump at ss, after the pump shrank to 0.19 of the tail current. At ff, with VCTRL at 1.47 V, their channel charge moved the pump's zero-charge phase to 150 ps (pfd_cp with 35.6 uA of bias and OUT at 1.47 V, run pfdsi_ff; 30 ps with 40 uA and OUT at 1.55 V, which is why the block bench missed it), and pll_lock at ff gave a static phase offset of 133 ps (run lk_ff_1v98_125c). Stronger replica-buffer tails (run pfdsx_ff, 156 ps) and lvt up switches (148 ps) changed nothing. Back at 2 um the zero-charge phase is -3.6 ps there, and pll_lock gives -11.8 ps at ff (run lk2_ff_1v98_125c). At ss the pump now carries 17.5 uA (70 uA boosted), so the narrow switch keeps its headroom: 30 samples of cp_match at ss give a mean +/- 3 sigma of -3.59 to 4.26 % (run cpm_ss_1v62_m40c).
