# Charge pump

## Design

cp is a current-steering pump whose sink and source are both set by VBN, the delay-cell tail bias, so the pump current is a fixed multiple of the tail current I_D. Each instance gives 1 x I_D: 47.3 uA at the tt 300 MHz point, where vco_range reports a tail current of 46.9 uA. The loop uses one instance into VCTRL and repeated instances into VBP, because m= on a subcircuit is not allowed.

UP asserted sinks current from OUT, so VCTRL falls and the VCO speeds up. DN asserted sources current into OUT. Connect the pfd outputs to the ports of the same name.

The sink is a four-high stack of 36/0.5 nfet_01v8 at VBN, with an nfet cascode. We stack tail-length devices rather than draw one long device so that the pump tracks the tail's short-channel behaviour. A copy of the same stack feeds a pfet_01v8_lvt mirror (60/2), and its output, with an lvt cascode, is the source. The mirror uses the low-voltage cascode connection: its gate is tied to the reference cascode's drain. Each cascode gate has its own small bias leg.

Both currents are steered, never switched off. Between pulses the sink and the source both run into a replica node (REP), which a unity-gain buffer holds at OUT. When UP or DN is asserted, only the steering pair changes state, and the cascode drain moves by the few millivolts between REP and OUT, so almost no charge is shared with OUT. The nfet steering pair is nfet_01v8 2/0.35 and the pfet pair is pfet_01v8_lvt 2/0.35, so UP and DN present the same gate load to the pfd.

The buffer is a single stage with a complementary input: an nfet pair with an lvt mirror for the top of the window and an lvt pair with an nfet mirror for the bottom, with both outputs tied to REP. Its tails are each half the pump current. A 0.8 pF MIM on REP is the dominant pole.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSS | supply | |
| UP, UPB | input | Sink steering, UPB the complement of UP |
| DN, DNB | input | Source steering, DNB the complement of DN |
| VBN | input | Delay-cell tail bias |
| OUT | inout | VCTRL for the integrating pump, VBP for the proportional pump |

## Loading and current

| Item | Value per instance |
|---|---|
| Gate capacitance on VBN | 0.83 pF at tt |
| Current from VDDA, idle | 3.6 x the pump current (134 uA with a 40 uA tail at tt) |
| Replica node capacitance | 0.8 pF MIM |

Three instances put about 2.5 pF on VBN and draw about 0.5 mA at the tt 300 MHz point, against 100 uA in the plan's budget. Most of it is the reference leg and the buffer, and the reference leg can't be removed without losing the matched mirror.

## Results

These are the block's first-cut figures from `signoff sim` runs made before the loop was closed. The pump buffer's stability now runs inside bias_loop on the real bias, over the control voltages of 340, 300 and 200 MHz that it finds at each corner. The README gives the current figures and the run that made them.

cp_match places bias_gen and the vco on a forced control voltage and finds the 300 MHz point with a secant search on short transients of the ring, four steps from a per-corner first guess. Each sample searches again with its own mismatch draw. The pump currents then come from operating points at that voltage with UP or DN asserted, and at OUT = 0.45 V and 1.6 V for the low and high figures. cp_buffer_loop derives the loop gain as T/(1 - T) from the closed-loop gain T from OUT to REP, at OUT = 0.45 V, 1.0 V and the lower of 1.6 V and VDDA - 0.4 V, with both switches on the replica. It runs on a stand-in bias, a diode-connected tail fed with 40 uA.

| Figure | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| vctrl_v (300 MHz), nominal | 1.040 | 0.588 | 1.566 |
| i_up_ua, nominal | 47.3 | 88.8 | 21.2 |
| mismatch_pct, nominal | 0.15 | 2.63 | 0.48 |
| mismatch_low_pct, nominal | -0.36 | 1.52 | -1.36 |
| mismatch_high_pct, nominal | 44.6 | 180 | 1.43 |
| mismatch_pct sigma, 30 samples | 0.96 | 0.73 | 1.05 |
| cp_mismatch, mean +/- 3 sigma of 30 samples | -2.65 to 3.12 | 0.47 to 4.83 | -2.57 to 3.75 |
| phase_margin_deg (worst) | 81.7 | 84.4 | 80.6 |
| ugb_mhz (lowest) | 15.6 | 17.0 | 12.0 |

The high figures at tt and ss are not real operating points. There the source has 0.2 V or less of headroom, and the control voltage never gets near 1.6 V at those corners.

A cp_match sample takes 7 to 10 s of CPU, most of it in the frequency search. cp_buffer_loop takes 2 to 3 s.

## Loop capacitor

loop_cap holds C1 from VCTRL to VDDA as 16 cap_mim_m3_1 units of 30 x 30 um, about 29 pF at tt. The top plate is VCTRL and the bottom plate is VDDA. C2 is one 15.5 x 15.5 um unit from VBP to VDDA, about 0.5 pF, which with the 19.5 kohm of the VBP buffer puts a pole near 16 MHz. The first cut had 11 units and 1 pF. The count now follows the measured loop gains (see the integration notes).

## Held pulses

The buffer can sink or source only about half the pump current when one input pair is off, so a long UP or DN pulse drives REP toward a rail (about 0.4 to 0.5 V off in a 40 ns pulse). REP comes back within 10 mV of OUT in 15 to 40 ns after the pulse. The only cost is a small charge-sharing step at the next switching during acquisition. cp_buffer_loop prints the DC loop gain with UP or DN held for reference, and it is below 0 dB at most points.

## Open items

At ss the real bias runs the pump at 89 uA, and the 2/0.35 lvt steering switch then needs about 1.26 V of Vsg. The source cascode drain sits well above OUT and the cascode enters triode, which is the 2.6 % at ss. Switches of 6/0.35 bring it to 0.15 % (0.01 % at tt, -0.27 % at ff), but with the pumps on the outputs the pfd's zero-charge phase then spreads from -30 to +32 ps over the corners for any one UPB size. The narrow switches stay until the pfd output stage is reworked for the larger load.

## Design failures

- The first mirror used pfet_01v8, whose Vsg is 1.25 V at tt and 1.35 V at ss. That left VPB at 0.27 V at ss, too low for the nfet reference stack and its cascode (seen in a DC sweep of the pump at each corner). The mirror moved to pfet_01v8_lvt at 60/2.
- With two-high 18/0.5 stacks, cp_match at ss gave a sigma of 2.19 % and a mean of 1.75 %, so mean + 3 sigma was 8.3 % and the row missed. The nfet stacks carry most of the random error because they sit at only about 0.1 V of overdrive. Four-high 36/0.5 stacks brought the sigma to 1.47 %.
- The same run showed a systematic 1.7 % at ss. The pfet_01v8 steering switch needs about 1 V of Vsg when cold, so the source cascode drain sat near 1.05 V whatever OUT was and the cascode was close to triode. The switches moved to pfet_01v8_lvt, and the cascodes to L = 1 to cut their DIBL. The ss figure fell to 0.2 % at the old operating point.
- The first replica buffer (pairs at L = 0.5, mirrors at L = 1) had 30 dB of loop gain mid-window and 12 to 24 dB at the ends. Doubling the lengths raised the middle to 35 dB. The ends stayed at 12 to 31 dB, because there the pump's own output conductance loads REP as its cascodes leave saturation.
- The first cp_buffer_loop showed no loop gain after the first point, because `alter` of a source's DC value also cleared its AC magnitude. The deck now sets `ac=1` again after each change.
- ngspice keeps `let` vectors in the plot of the last analysis, so a loop that runs `op` loses its counters. cp_match keeps its results in `set` variables instead.
- The first whole-circuit run from discharged loop capacitors stopped at ss with UP held and VCTRL still: the integrating pump carried no current. The sink cascode's gate VCN came from a pfet mirrored off VPB, and VPB in turn needs the reference leg, whose cascode is biased by VCN. That loop has a stable zero-current state, and it stayed there when VBN rose from zero (VCN at 0.27 V, VPB at 1.40 V of 1.62 V at ss). The VCN source now mirrors VCP, which the Xcp_snk sink sets straight from VBN. cp_match at tt after the change gave a 3 sigma spread of -3.1 to 2.9 % (30 samples), as before.
- The down switches were 2 um wide, like the up switches. At ss -40 C and 110 uA such a switch needed a Vsg of 1.3 V, which held its source (src_drn) at 1.31 V with OUT at 0.54 V and left the source mirror with 0.24 V across it, in triode, while the reference device had 0.36 V. The pump was 6.9 % strong on UP at the 300 MHz point, and once the loop locked at ss its static phase offset was -62.6 ps (run w3_lock_ss). At 6 um the mismatch at ss is -0.8 % (run w4_cp_ss), at the window's 0.45 V end it went from 28 % to -3.4 %, and pll_lock gave 10.6 ps at ss (w5_lock_ss). The pfd's DN drivers were doubled for the wider gates.
