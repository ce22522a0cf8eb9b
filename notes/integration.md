# Whole-circuit integration notes

Every figure in these notes comes from a `signoff sim` run (or a plain ngspice run of its deck) on the schematic netlists at the corner named, made while the loop was being closed. The README gives the figures of the final circuit from the CI run.

## Event node names in the cosimulation bench
The first pll_lock run never released HOLD. The REF receiver's input sat 1 V above its source, because the adc_bridge's digital output nodes were named `ref` and `vco`, the same names as analog nodes of the deck, and ngspice joined them. The event nodes now carry a `d_` prefix.

## Vector names in .control
`let c = ...` and `let vco = ...` gave vectors that wrdata could not write (`c` is ngspice's speed-of-light constant). The benches write node vectors under their own names (`vcoclk`) or under longer names.

## Interpolated output
With `option interp` the search runs of pll_current wrote ring voltages of tens of volts and the search read 1.8 GHz at VCTRL = 0.9 V. The same deck without interp gave sane waveforms. The whole-circuit pll_lock run with interp had looked sane, so the fault does not show every time. No deck uses interp now; the benches write every time point, and tstart keeps the files short where only a late window is measured.

## Ring stall during acquisition
The first whole-circuit lock at tt stopped the ring for about 0.55 us during acquisition. With UP on most of the time, the proportional pump pulled VBP far below VCTRL through the bias generator's buffer. At the low tail current just after HOLD (about 8 uA a tail), the VBP-biased loads then carried more than the tail, both outputs sat high and the ring stopped. The loop only recovered once the integrating pump had raised the tail current, and the VCO came back near 1 GHz. A pfet_01v8_lvt clamp from VCTRL to VBP now holds VBP within one lvt threshold of VCTRL. The stall is shorter with it, but not gone at tt (the clock is still missing from about 0.44 to 0.99 us, and the peak over four cycles is 728 MHz). A tighter clamp, for example one that tracks the load overdrive, is the next step.

## Loop gains from the block runs
vco_range at tt gives Kvco of -914 MHz/V from VCTRL, but only -216 MHz/V from VBP with VBN held, and the VBP buffer's output impedance with the full-size replica was 4.7 kohm. With two proportional pumps that gave an effective loop resistor near 2.4 kohm and zeta near 0.3 with C1 of 20 pF. The buffer is now a quarter-scale replica at the same current density (19.5 kohm, 1 mV from VCTRL at tt), one proportional pump drives it, and C1 is 16 units (29 pF at tt). By the loop relations that gives wn/wref near 1/14 and zeta near 0.75 at B = 12.

## Bias amplifier with the pumps on VBN
With a pump's 0.83 pF of mirror gates on VBN, bias_loop fell from 53 to 27 degrees at VCTRL = 1.3 V at tt. The VBN diode is now a whole tail (twice the gm, so the VBN pole doubles) and the compensation capacitor is 1.5 pF. The worst margins are now 47 (tt), 50 (ss) and 61 (ff) degrees, with the pump buffer loop at 82 degrees or more over the 340 to 200 MHz control window.

## Ripple row at tt
The first pll_ripple run at tt (with the first, wider VBP clamp) gave 49 ps peak-to-peak against 40 ps, with the loop locked (7 ppm). The static supply sensitivity at tt is 0.09 %/%, so the VCO term of the budget is small. The likely extra is the reference-rate pattern that the proportional pump puts on VBP: the quarter-scale VBP buffer that sets zeta also raises each pump pulse's step on VBP fourfold. A larger C2 or a pump with better up/down matching at the PFD reset overlap are the next things to try. Runs with ripple on VDDA alone and on VDDD alone, which would split the causes, are not made yet.

## Static phase offset at ff against lock at ss
pll_lock at ff first gave a static phase offset of 117 ps. A DC run of bias_gen and a pump with VCTRL held at its ff 300 MHz value showed 99 nA flowing into VCTRL, 88 nA of it through the VBP clamp (an lvt pfet at W/L = 4/0.35 with a few millivolts across it at 125 C) and 12 nA through the HOLD switch. Both were made long (W/L = 1/1), the leakage fell to 3.3 nA and the offset at ff to -21 ps. The weaker clamp then let VBP dip further during acquisition, and in the CI run the loop at ss_1v62_m40c had not settled by the end of the 4 us run (its phase was still moving over the last ten reference cycles). With the first clamp it had settled at ss in 1.29 us. A clamp that is strong during acquisition and has no voltage across it in lock, for example one referred to a replica of VBP rather than to VCTRL, should serve both corners.

## Near-lock start, first runs
The near-lock benches are command benches (`benches/near_lock.tcl`), and their first runs failed on the bench rather than the circuit:

- The whole-circuit deck stopped on "Cannot read environmental variable ROOT". ngspice reads `$ROOT` in an `.include` line as an environment variable, and signoff fills it in only for decks that it runs itself. The script now reads the project's includes into the deck with the root filled in.
- The block search stepped VCTRL to -0.1 V and stayed there. Its `save` line came before `op`, so `v(vdda)` was not kept and the supply read as nothing. The `op` now runs before the `save`.
- At tt the first whole run was 18456 ppm off in its window. The first fref came on time, but the first ffb came 17 ns later, and that one UP pulse pulled VBP from 1.03 to 0.72 V and the ring to about 800 MHz, from which the loop had not recovered by 1 us. Verilator starts every flop at zero, and the half-rate counter of div_fb is clocked by fb_half_clk, which has no edge during reset, so it is never reset and its first period ends on the 17th VCO edge after release instead of the 7th. The REF train now starts on the 17th edge. With that, the first phase error at tt was 17 ps and the loop stayed within 20 ps of its final -13 ps.

## Gate-level logic beside the whole circuit
A 200 ns run of the near-lock circuit with the synthesised dividers beside it, unpowered, had used more than 7 CPU minutes when it was stopped, against 69 s for 250 ns without them. ngspice evaluates every device at every time step whether it is powered or not, so the logic cannot wait unpowered through the lock. pll_current therefore runs the logic in its own short deck, clocked by the locked loop's last 90 ns of d2s output and REF pin.

## Window of the ripple bench
The first pll_ripple run at ss_1v62_m40c was refused as 180 ppm off, although the phase error repeated exactly every 200 ns. Under the ripple the phase at ss swings by about ±550 ps at 5 MHz, and a mean period taken from the first to the last output edge of the window reads that swing as a frequency error. `measure/clock.tcl` now takes the mean over whole groups of `--cycles` output periods (30, one ripple period at 150 MHz), which gives -7 ppm for the same record. The period deviation of that record is 412 ps peak-to-peak, against 48.6 ps at tt.

## Ripple at every corner, near lock
With the near-lock start, pll_ripple gave 48.9 ps at tt (locked, -3.7 ppm), 411 ps at ss (locked, -7.1 ppm) and 36.7 ps at ff (0.04 ppm) against 40 ps. tt and ff agree with the runs from reset. At ss the phase error at the pfd swings by about ±550 ps at 5 MHz against ±95 ps at tt, although VCTRL follows VDDA by the same 36 mV peak-to-peak at both. The static sensitivity at ss is 3.6 times that at tt, and the bias loop crosses over near 5.6 MHz there, which together account for most of it. This is a circuit result, not a bench one.

## Supply current and the preset
pll_current at tt gave 0.965 mA (0.852 mA for the core and its kit cells, 0.113 mA for the synthesised dividers), locked at 5 ppm. The first run took its window from 0.1 us and read 66 ppm, because the phase error was still settling from +12 to -12 ps over the first four reference cycles. The window now opens at 0.2 us. A copy of the same run with the hold buffer's input tied high, so that the pfd is held clear and the preset acts on VCTRL, read 194649 ppm off and printed no figure.

## Overshoot on the core as built
With pll_core itself, one proportional pump and UP held through its own pfd, VBP falls to 0.14 V within 7 ns and the ring sits at the tail-current ceiling from then on, while VCTRL keeps falling to 0 V. The peak is 1085.9 MHz at tt, 823.5 MHz at ss and 1460.6 MHz at ff, each with no lost edge, against 1130, 862 and 1511 MHz with the old bench's two pumps. The window now opens at 10 ns and ends at 130 ns, which leaves at least the 96 ring cycles that seven feedback intervals need at the ss peak.

## Stall check in pll_lock
`measure/lock.tcl` now refuses a record in which the ring runs slower than 50 MHz over any four cycles after reset release, counting the release and the end of the record as edges. The tt run of the present circuit (lock_tt_1v80_27c) is refused: four cycles take 81 ns from 0.27 us, and the lowest rate over four cycles is 5.6 MHz. Read without the floor, the same record gives 24.8 ppm, 50.1 %, 2.97 us, -11.7 ps, VCTRL of 1.387 V at release and a peak of 916 MHz, so only the stall fails it.
## Recorded runs

The recorded runs (benches/lib/records.tcl) first read their figures from run.log only, and a deck bench's post script writes them to post.log, so ref_restart and zeta_b34 first summarised as "no figures" although lock.tcl had printed them (ref_restart) or refused the record (zeta_b34). The summary reads post.log too now, and both runs were summarised again from their folders.


## The slower loop on transistors

The loop was redesigned for a crossover near a twentieth of the comparison frequency: C1 of 51 pF, the integrating pump at 0.19 and the proportional pump at 0.30 of the tail current, C2 of 1.0 pF, each pump on its own copy of the tail current, and an acquisition boost from the logic. The whole-circuit runs below were made with `signoff sim` on 2026-12-24 (folders under build/dev), with the drawn core extracted. The CI run's figures are in the README.

| Run | Circuit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|---|
| pll_lock, settle_us / spo_ps (lk_CORNER) | proportional pump 0.30, C2 1.0 pF, 6 um down switches | 2.53 / -3.1 | 2.49 / 4.3 | 2.89 / 133.2 |
| pll_lock, settle_us / spo_ps (lk2_CORNER) | proportional pump 0.27, C2 1.5 pF, 2 um down switches | 2.41 / -11.0 | 2.01 / 1.8 | 2.33 / -11.8 |
| pll_ripple, period_pp_ps (rip_CORNER) | proportional pump 0.30, C2 1.0 pF | 26.9 | 46.5 | 29.0, not settled (148 ps mean phase error) |
| pll_ripple, period_pp_ps (rip2_CORNER) | proportional pump 0.27, C2 1.5 pF, 2 um down switches | 26.6 | 45.3 | 27.2 |
| pll_ripple, period_pp_ps (rip3_CORNER) | the design: proportional pump 0.30, C2 1.0 pF, 2 um down switches | 27.7 | 45.5 | 28.1 |
| pll_lock at tt in the model bench, settle_us / spo_ps (model3) | the design | 2.49 / -12.2 | | |
| overshoot, peak_mhz with no edge lost (ov3_CORNER) | the design, 240 ns record | 858.5 | 537.7 | 1162.7 |
| pll_ripple, ripple on VDDA alone / VDDD alone (make ripple_split) | proportional pump 0.27, C2 1.5 pF, 2 um down switches | 25.0 / 6.7 | 35.4 / 14.4 | |

The design keeps the proportional pump at 0.30 and C2 at 1.0 pF with the 2 um down switches (runs rip3_CORNER, model3, ov3_CORNER and cur3 below). The 0.27 and 1.5 pF loop went through a whole CI run on a clean clone on 2026-12-24, where the model settled 21.6 % slower than the transistors (2.925 against 2.405 us) and failed its row, pll_current's window from 0.2 to 0.6 us was still settling (167 ppm) and overshoot at ss had 95 ring cycles in its 190 ns record against 96 needed. overshoot now runs to 240 ns. pll_current to 1 us with its window from 0.2 us read 105.5 ppm (run cur3), and from 0.5 us its phase still drifted by 20.8 ps, so it runs to 1.4 us with its window from 0.6 us, where it reads 36 ppm and 1.00 mA (0.885 mA core, 0.118 mA logic), against 1.34 mA before the pumps shrank.

Before the redesign the ripple row read 63.2, 123.9 and 43.2 ps in the CI run of 2026-12-23.

## Static offset at ff with the small pump

The first lock of the slower loop at ff settled to 133 ps of static phase offset, with the phase error approaching its final value smoothly from 3.5 to 5 us, so it was a true offset and not a tail. A probe run near lock saved the detector outputs: UP rose 199 ps after fref and DN 250 ps after ffb, and in lock UP stayed on 175 ps longer than DN each cycle. pfd_cp on its stand-in bias gave 30 ps at its usual point (40 uA, OUT at 1.55 V) but 150 ps with 35.6 uA and OUT at 1.47 V, the in-circuit ff point, so the block bench had missed it by its choice of point. A bias generator in place of the stand-in, the ring stopped or running, a filter between VBN and the pumps, stronger pump buffer tails and lvt up switches all left it near 150 ps. The cause was the 6 um down switches, whose channel charge at the top of the window is large against a 7 uA pump. At 2 um the zero-charge phase is -3.6 ps at that point and the lock at ff gives -11.8 ps (pump notes).

## Ripple at ss inside the whole circuit

With the control riding VDDA, the drawn core alone moves 0.078 %/% at 5 MHz at ss (core_ripple), but the whole circuit behaves as if the ring moved about twice that. A core_ripple deck with both pumps idle and loop_cap added reads 0.122 to 0.128 %/% at ss (runs rip2_ss_1v62_m40c and r_base under build/dev), 0.096 with the pumps alone and 0.107 with loop_cap alone. The VBP buffer follows 0.979 of the ripple at 5 MHz at ss, and both the pumps' capacitance on VBP and C2 to VDDA pull VBP off that response. Added capacitance from VBP to ground made it worse (0.146 with 30 fF, 0.175 with 80 fF), and so did 300 fF more to VDDA (0.130). With the loop lifting 5 MHz by 1.30 at ss and the VDDD path adding 14.4 ps, the row reads 45.3 ps there (pending list).

## Time step of the cosimulated benches

ngspice lowers trtol from 7 to 1 in every deck that holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in each log), so pll_lock, pll_ripple and pll_current take far more time points than a plain analog deck would. `set xtrtol=N` in the control block overrides that, and we tried it to bring CI under 30 minutes. On pll_lock at tt (copies of the CI deck under build/exp, 2026-12-24) it does not hold the figures:

| Setting | CPU | settle_us | spo_ps | duty_pct |
|---|---|---|---|---|
| trtol 1, reltol 1e-3 (the benches) | 1078 s | 2.4854 | -12.15 | 50.081 |
| trtol 1, reltol 1e-4 (reference) | 1793 s | 2.4854 | -12.06 | 50.078 |
| xtrtol 3 | 663 s | 2.4854 | -8.08 | 50.278 |
| xtrtol 7 | 517 s | 2.5254 | -4.05 | 50.197 |

The benches as they stand agree with the tighter reference within 0.1 ps of offset, while trtol 3 and 7 move the offset by 4 and 8 ps and the output's high time by 8 to 13 ps, so the benches keep ngspice's trtol of 1. pll_ripple with xtrtol 7 read 28.16 ps against 27.72 ps and saved only a third, because its 20 ps step limit sets most of its time points. CI time came instead from the overshoot bench, which now runs only the VCO clock domain of the gate-level logic (logic notes), the model bench's own lock record, which stops at 4.2 us, the restart case moved out of bias_startup, and a shorter search in cp_match (bench notes, CPU time).

## C2 halved for the ss error transfer

The model puts the ss loop's error transfer at 5 MHz at 1.34, over the 1.3 target, and halving C2 to 0.52 pF brings it to 1.30 while raising the phase margin at every corner. On transistors it improved the ripple row at ss by 1.7 ps, but it made the lock from reset less robust: at tt the nominal run settled in 2.73 instead of 2.49 us, and two of five mismatch samples had not settled within the 5 us record. In both, the boost was released after seven clean periods with 10 to 11 ns of phase error still left, and the slow loop then needed more than 2 us to bring it inside 100 ps. With 1.0 pF the same samples settled by 3.17 us. C2 stays at 1.0 pF. The boost's release, which counts clean periods but not the size of the phase error, is the weaker part, and it is what the next change to the loop should look at (bench notes, loop figures).

## Offset with mismatch from a near-lock start

`make spo_mismatch` first started each sample near lock. With mismatch, the ring-only search lands off the sample's own 300 MHz point, and on the slower loop, with the boost held off, three of five samples were still slipping or drifting at 2.2 us. The run now starts each sample from reset, as pll_lock does.

## Lock over the legal region

Before the proportional pump had legs and VBP an upper clamp, the loop cycled at Fref 10 MHz with B 34: each long DN pulse threw VBP to VDDA, and a forced-VBP run later showed that a weak VBP load makes the ring faster, not slower, once VBP is more than a few tens of millivolts above its quiescent value. The legs hold the damping over B, the clamp keeps VBP near the slowest point, and the boost doubles the proportional pump so that the boosted loop is damped. The first clamp threshold leaked at ff (bias generator notes). `make legal_lock` now locks Fref 10 MHz, B 34 at every corner; Fref 50 MHz misses its 2.5 us at ss and ff by up to 0.33 us (bench notes, pending: legal_region_lock).

