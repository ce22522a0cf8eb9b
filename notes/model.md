# Loop model

The loop model is a real-number SystemVerilog description of the analog loop, wrapped around the product divider logic. `pitro_model` in `model/pitro_model.sv` holds the phase detector, both charge pumps, C1, the VBP node and the ring. `pitro_model_top` in the same file has the macro's pins and instantiates `pll_logic` unchanged, with the kit's functional cell models, so the model runs the same dividers, synchronisers and edge cells as the product. Every analog quantity comes from a parameter file written from block runs at one corner. We use the model for what is too long for transistors: divider sweeps, ripple-frequency sweeps and repeated lock runs. A 4.6 us lock takes about 1.5 s in Icarus.

## Interface

| Port | Direction | Type | Function |
|---|---|---|---|
| ref_clk | input | logic | REF after the receiver |
| rst_n | input | logic | RST_N |
| div_i[2:0], div_b[5:0], div_o[3:0] | input | logic | Divider pins, codes as in the pin table |
| vdda_ripple | input | real | Volts added to the nominal VDDA |
| clkout | output | logic | CLKOUT (clkout_q of pll_logic) |
| vctrl, vbp | output | real | VCTRL and VBP in volts, ripple included |
| fvco | output | real | Ring frequency in Hz |
| fref, ffb, vco_clk, hold, boost | output | logic | Phase detector inputs, VCO clock, HOLD and BOOST |

The model reads its plusargs once at time zero.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=PATH | required | Parameter file |
| +ripple_hz=F | 0 | Frequency of the ripple that the bench puts on vdda_ripple, which selects the supply sensitivity S |
| +vbp_replica | off | Square-law replica buffer with its clamp at VBP instead of the linear node (a plain rvbp) |

A missing or unreadable file, a missing name, a garbled line (a wrong field count or a token that is not a number), points out of order and a duplicated name all stop the run with `$fatal` and exit status 1. `model/params.tcl` reads the same format with the same rules for the Tcl scripts.

## Parameter file

One `name value` a line, plus `point VCTRL F VBP ID` and `ripple F S` lines and `#` comments. The model uses these:

| Name | Use |
|---|---|
| vdd_v | Nominal VDDA, logic high in the records |
| c1_f, c2_f | C1 on VCTRL and C2 on VBP, both returned to VDDA |
| id_300_a, i_up_300_a, i_dn_300_a | Integrating pump currents as multiples of the tail current, i_up / I_D and i_dn / I_D |
| iprop_up_300_a, iprop_dn_300_a | Proportional pump currents, taken the same way |
| boost_gain | Integrating pump current with BOOST high over that with BOOST low |
| kvbp_hz_per_v | Ring frequency against VBP with VBN held |
| rvbp_ohm | Small-signal output resistance of the VBP buffer |
| reset_overlap_s | Phase detector reset overlap |
| fmax_hz | Tail-current ceiling of the ring |
| preset_vctrl_v | VCTRL under HOLD |
| fref_hz | REF of the lock testbench |
| point lines | F(VCTRL), the quiescent VBP_q(VCTRL) and I_D(VCTRL), linear between points |
| ripple lines | S(f), linear between lines and held beyond the ends |

kvco_hz_per_v and vctrl_300_v are read only by `model/loop.tcl`, because the model takes the slope of F from the points.

## Equations

The state is vc, vb and the ring phase. vc and vb are VCTRL and VBP less the ripple on VDDA. C1 and C2 are returned to VDDA, so that is the voltage they hold, and the tables, taken at the nominal supply, are looked up with it. The outputs vctrl and vbp add the ripple back.

    I_int     = ((DN ? i_dn : 0) - (UP ? i_up : 0)) / I_D(300 MHz) x I_D(vc) x (BOOST ? boost_gain : 1)
    I_prop    = ((DN ? iprop_dn : 0) - (UP ? iprop_up : 0)) / I_D(300 MHz) x I_D(vc)
    C1 dvc/dt = I_int
    C2 dvb/dt = I_buffer(vc, vb) + I_prop
    dphase/dt = f
    f         = F(vc) (1 + S dVDDA / VDD) + kvbp (vb - VBP_q(vc)), bounded to [0, fmax]

UP sinks current from both nodes, so VCTRL and VBP fall and the ring speeds up (kvco and kvbp are negative). The VBP node is the bias generator's output resistance rvbp, as vco_range measures it, with C2:

    I_buffer  = (VBP_q - vb) / rvbp

With `+vbp_replica` the buffer is instead the quarter-scale replica with diode loads, whose tail sinks Iq = I_D / 4 and whose diodes source a square-law current, with the VBP clamp:

    I_buffer  = Iq ((Vov + VBP_q - vb) / Vov)^2 - Iq,  diodes off above VBP_q + Vov
    Vov       = 2 Iq rvbp at 300 MHz (0.54 V at tt), scaled as sqrt(I_D)
    clamp     vb >= VBP_q - (sqrt(2) - 1) Vov,  and vb <= VDDA

A segment of the point table with a dead end point (F = 0) is dead as a whole, so the ring stops for any VCTRL above the last live point (1.2 V at tt), as the table gives no frequency below the lowest live one. A stalled ring does not restart on a VBP excursion.

The phase detector sets UP on a rising fref and DN on a rising ffb, and clears both reset_overlap_s after the later one. An edge that finds its flop set is lost. HOLD clears both, holds vc at preset_vctrl_v and vb at VBP_q of it.

## Integration

BOOST comes from the product logic (pll_logic's boost), and an unknown BOOST counts as low. Every change of UP, DN, HOLD, BOOST or the ripple first integrates the state up to that instant with the old inputs, so every pump pulse delivers its exact charge. Between events the state advances by RK4 with steps of 100 ps while a pump is on and 1 ns otherwise. To place a ring edge, the model integrates a copy of the state ahead with the same step pattern, finds the half-cycle crossing by Newton steps inside the last step, rounds it to the 1 fs grid and waits until then. Any input change ends the wait and the edge is found again. The state at a planned edge is reused when nothing has changed. The testbench prints the largest edge placement error (at most 0.5 fs in the runs made, the rounding), and the edge times agreed within 2 fs with a version that used 100 ps steps throughout.

## Loop figures

`make model_loop` (model/loop.tcl) prints the loop from one corner's parameter file, with the open-loop gain

    G(s) = (Icp Kvco / (B C1 s^2)) (1 + s / wz) / (1 + s / wp) e^(-s T / 2)
    wz = 1 / (R_eff C1),  R_eff = (Iprop / Icp) rvbp |kvbp| / |kvco|,  wp = 1 / (rvbp C2)

where Icp and Iprop are the means of the up and down currents, Kvco is in Hz/V (the 2 pi of the detector and of the ring cancel) and T is the comparison period. For each setting it prints the crossover over the comparison frequency (wc_wref), the phase margin there with the C2 pole and the delay of half a comparison period (pm_deg), the pole over the crossover (wp_wc), zeta = R_eff C1 wn / 2 and wn / wref with wn^2 = Icp Kvco / (B C1), and the error transfer |1 / (1 + G)| at 5 MHz (error_5mhz). The names end in the setting's B. It also prints the nominal point with the integrating pump times boost_gain, and c2_pole4_f, the C2 that puts the pole at four times the crossover at Fref 25 MHz, B 12.

At 300 MHz the figures use kvco_hz_per_v and id_300_a. At other VCO rates Kvco and I_D come from the point table at the VCTRL of that rate. The slope at each point is the centred difference over its neighbours, and both are interpolated linearly between points. The pumps are scaled with I_D. rvbp is scaled as 1 / sqrt(I_D), because it is the 1/gm of a square-law load, as the replica form of the model already takes it. kvbp keeps its ratio to Kvco. The model itself keeps rvbp and kvbp constant.

The planned tt loop of `tests/cases/model_params_tt.txt` (integrating pump 0.19 x I_D, proportional 0.40 x I_D, C1 50 pF, C2 1.84 pF, boost_gain 4, the rest from the block runs of 2026-12-23) gives:

| Setting | Fref / I | B | VCO | wc / wref | Phase margin | wp / wc | zeta | wn / wref | Error at 5 MHz |
|---|---|---|---|---|---|---|---|---|---|
| Nominal | 25 MHz | 12 | 300 MHz | 0.0497 | 52.6 deg | 4.00 | 0.99 | 0.0252 | 1.21 |
| Legal corner | 50 MHz | 4 | 200 MHz | 0.0436 | 45.6 deg | 1.72 | 1.62 | 0.0155 | 1.40 |
| Legal corner | 50 MHz | 6 | 300 MHz | 0.0456 | 49.2 deg | 2.18 | 1.39 | 0.0178 | 1.45 |
| Legal corner | 10 MHz | 20 | 200 MHz | 0.0543 | 48.1 deg | 6.89 | 0.72 | 0.0347 | 1.03 |
| Legal corner | 10 MHz | 34 | 340 MHz | 0.0572 | 42.2 deg | 9.55 | 0.59 | 0.0415 | 1.05 |
| Nominal, boost on | 25 MHz | 12 | 300 MHz | 0.0616 | 22.0 deg | | 0.49 | | |

R_eff is 9963 ohm at 300 MHz, and c2_pole4_f is 1.839 pF. With fixed gains zeta still falls as B grows, and B 34 misses 45 degrees by 3 (the proportional legs from the B pins are not in this model). B 4 holds 45.6 degrees with the pole at only 1.7 times its crossover. The boosted loop has only 22 degrees, so the boost must be off before the phase settles.

The known-answer tests of loop.tcl in `tests/run.tcl` take their values from the open-loop gain evaluated in complex arithmetic outside the script. For the loop as built before this change (C1 29.1 pF, C2 1.9 pF, both pumps 64 uA) it gives a crossover of 2.93 MHz, 16.1 degrees and an error transfer of 1.82 at 5 MHz. The review's estimate of the same loop was 3.4 MHz, about 15 degrees and 2.25, so the crossovers differ by 15 % and were not reconciled.

## Acquisition boost

pll_logic raises BOOST from the release of hold until N comparison periods in a row have held one feedback edge each (logic notes). The model multiplies the integrating pump by boost_gain while it is high. N was chosen from lock runs from reset, `tclsh model/run.tcl --stop 8e-6` over the 16 first-REF-edge phases of `make model_phases`, with the planned tt file and pll_dividers' BOOST_CLEAN set in a scratch copy (build/nsweep). Settle times are from the release at 0.8 us.

| N | settle_us over 13 phases | boost off after release |
|---|---|---|
| no boost (boost_gain 1) | 4.03 to 4.22 | |
| 4 | 2.59 to 3.01 | 0.82 to 1.19 us, rising twice in 15 of 16 phases |
| 5 | 2.31 to 2.93 | 0.86 to 1.19 us, rising twice in 5 of 16 |
| 6 | 1.47 to 2.77 | 0.90 to 1.22 us, rising twice in 2 of 16 |
| 7 | 1.83 to 2.64 | 0.94 to 1.26 us, one rise in every phase |
| 8 | 1.73 to 2.80 | 0.98 to 1.30 us |

The default stop of run.tcl, 4.6 us, is too short for the slower loop. `make model_lock` with it gives settle_us = 2.445 and an spo of -0.80 ps, because the phase is still within 100 ps but moving over the last cycles, so the lock figures here use 8 us.

N = 7 has the lowest worst case and asserts the boost once in every phase, so the design uses it. Without the boost the loop settles in 4.0 to 4.2 us, over the 4 us that the lock row's 1 us reserve leaves. With it the worst phase settles in 2.64 us, 1.36 us inside. `make model_lock MODEL_ARGS="--stop 8e-6"` gives settle_us = 2.485 with the boost off 1.225 us after release, an spo of 4.07 ps and an Fout error of -0.01 ppm. In the three phases with the first REF edge at 32.6, 35.1 and 37.6 ns the model's ring stalls after release, with or without the boost, as before (below), and lock.tcl gives no figure.

## Lock against the transistors

On the redesigned loop (proportional pump at 0.30, C2 1.0 pF, the boost on) the model bench at tt gave 2.445 us against the transistors' 2.485 us, -1.6 % (run model3 under build/dev, 2026-12-24). With the proportional pump at 0.27 and C2 at 1.5 pF the CI run of the same day gave 2.925 against 2.405 us, +21.6 %: at zeta 0.66 the model's phase undershot to -184 ps after its first overshoot, outside the 100 ps band, where the transistors' undershot only to -43 ps, so the settling instant moved by a whole ring of the loop. The model's damping at low zeta is the first thing to look at if the proportional path changes again. Since the CI time was cut, the model bench stops both its transistor record and the model at 4.2 us rather than 5 us. The final value that lock.tcl takes over the last ten reference cycles then moves by a fraction of a picosecond, and the transistors' settling point by one reference cycle (2.4454 against 2.4854 us on the same waveform cut short). The comparison read -0.01 % in the CI run of 2026-12-24. With C2 at 0.52 pF, a trial that was not kept, it read -8.8 % (2.485 against 2.725 us).

The tables below predate the redesign.

The specification's row asks for the model's lock time within 20 % of the transistors' at typical. The model bench (benches/model.tcl) makes its parameters from block runs and runs pll_lock beside the model in the same folder. The figures below come from the parameter files of `MODEL_STAGE=params signoff sim signoff/pitro.toml model` at each corner (runs m_params2, m_params_ss, m_params_ff) and the pll_lock runs w5_lock_tt, w5_lock_ss and w5_lock_ff, all with the final preset and pump.

| settle_us | Transistors | Model, linear VBP node | Model, replica buffer and clamp |
|---|---|---|---|
| tt_1v80_27c | 1.005 | 0.925 (-8 %) | 1.285 (+28 %) |
| ff_1v98_125c | 1.285 | 1.325 (+3 %) | 1.605 (+25 %) |
| ss_1v62_m40c | 1.206 | no figure, the ring stops after release | no figure |

The model's lock time agrees within the row's 20 % at tt with the linear node, which is the model's default.

This choice has a history that should be known. Before the HOLD preset was made faster the transistors settled in 1.89 us at tt, and against that figure the linear node was 53 % fast and the replica buffer 32 % fast. The replica buffer became the default then, because it was the more physical of the two. Once the preset stopped hunting, the transistors settled in 1.0 us, and both comparisons above were made after that change. The linear node is close at tt and ff, while the replica buffer and a third form, in which the ring rate and the VBP current came from a large-signal grid of block runs (VCTRL rows against DC currents into VBP), were 25 to 36 % slow (the grid gave 1.365 us at tt). The static large-signal forms slow the model because they take the VBP node to be in equilibrium with its pump current, which it never is during a pulse. So the default went back to the linear node, the form that the loop equations use.

The grid form was taken further and is not in this landing, because it misses the row. A block deck ran bias_gen, the ring and d2s at five VCTRL rows with ten DC currents into VBP each, scaled to the row's tail current (3.8 CPU minutes at tt), and the model took I_bias(VCTRL, VBP) and the ring rate from that grid. The model bench with it gave 1.365 us against 1.005 us (+35.8 %). Three things came out of it that matter for the design:

- Along the transistors' own VCTRL and VBP the grid's ring rate is 0.89 to 1.08 times the transistor rate during acquisition, so the ring is described well. Pulling VBP down speeds the ring at about -640 MHz/V, three times the small-signal kvbp, and the clamp stops VBP about 0.25 V below its quiescent value.
- Rebuilt from the transistor record's UP and DN edges, each long UP pulse steps VCTRL 4 to 9 % more in the model than on transistors, so the in-circuit pump current or C1 is a few percent off. That was not traced.
- The transistor lock time itself depends on the release phase. pll_lock with the first REF edge at 35.1 ns instead of 5.1 ns settled in 1.435 us instead of 1.005 us, and the grid model spread from 0.98 to 2.08 us over 16 phases. One run on each side cannot settle a 20 % comparison reliably.

The grid model also falls into the limit cycle that the transistors show at Fref 10 MHz and B = 34 (period about 1 us, VCTRL 0.75 to 1.22 V, VBP 0.56 to 1.80 V, against 1.0 to 1.3 us, 0.78 to 1.23 V and 0.48 to 1.78 V on transistors), and in its divider sweep 10 of the 20 legal cases (B of 19 and above at low reference rates) did the same. The linear model locks all of them. This points at the proportional path at large B as a design fault, listed in the pending list, and it means the linear model's agreement at B = 12 says nothing about large B.

At ss the vco_range table has its last live point at 0.80 V (111 MHz) and the next, dead, point at 0.90 V, and the preset sits at 0.81 V. The model interpolates towards zero there, so the first DN pulse after release stops its ring, while the transistor ring ran on at 87.5 MHz. A finer table near the top of the live range would give a figure at ss. The row asks only for tt.

The static offset agrees with its hand value, the pump mismatch over the reset overlap.

Settling depends on the phase at which HOLD lets go. `make model_phases` moves the first REF edge over one REF period in 16 steps. With tests/cases/model_params_tt.txt it gave 0.87 to 0.95 us with the linear node and 1.01 to 1.29 us with the replica buffer where the ring ran on, and in 3 of the 16 phases (first REF edge at 32.6, 35.1 and 37.6 ns) the ring stalled after release, as at ss.

Still left out: the bias amplifier's delay from VCTRL to VBN at low current, the pump buffers' recovery after long pulses, the delays of the receiver, edge cells and buffers, and the large-signal kick of the proportional path at large B (the transistors go into a limit cycle at Fref 10 MHz and B = 34, where the model locks). The cosimulated dividers of pll_lock also start from Verilator's all-zero state, with fb_count at 0 instead of its reset value, which shifts the feedback phase at release.

## Divider sweep

`make divider_sweep` runs every B code once, with I and O codes stepping alongside, and four added cases (68 runs). Each run gets the REF that brings the VCO nearest 300 MHz inside the legal region, or, where none exists, the nearest with REF alone within 10 to 50 MHz. The results are recorded in the bench document, under the loop model records. With the model bench's parameters at tt and the linear VBP node, 18 of the 20 legal runs locked directly, to within 0.01 ppm. Two (I 1 B 24 at 12.5 MHz, I 2 B 25 at 24 MHz) stalled after release for 118 and 139 ns, as above, so lock.tcl refuses them and the target exits 1. The case of the B = 34 transistor record (Fref 10 MHz) locked in 1.71 us in the model, where the transistors go into a limit cycle.

## Ripple sweep

`make ripple_sweep` puts 20 mV peak on VDDA at 13 frequencies from 0.5 to 25 MHz and reads the CLKOUT period deviation with `measure/clock.tcl` over an even number of whole ripple periods from 5 us. It writes `build/model/ripple_sweep.txt` (Hz, ps). The model leaves out the delay between the VCO and CLKOUT and ripple on VDDD, so its figure covers the VCO frequency modulation and the loop's answer to it, including the proportional pump's reference-rate steps.

The sweep recorded in the bench document used the model bench's parameter stage at tt on the redesigned loop, with the ring's measured ripple response at six frequencies (run pr_tt under build/dev) and the linear VBP node. At 5 MHz the model gives 18.3 ps, against 25.0 ps for the transistors with ripple on VDDA alone and 26.6 ps on both supplies. There is no peak near the loop's bandwidth any more, and the deviation rises above 5 MHz only with the ring's own sensitivity (0.24 %/% at 25 MHz, 33.0 ps). The previous loop gave 50.0 ps at 5 MHz with a peak of 54.8 ps near 4 MHz.

## Design failures

- After the loop was slowed, every point of the ripple sweep was refused as still settling (181 to 673 ppm off), because its window opened at 3 us and the loop settles about 2.4 us after the release at 0.8 us. The window opens at 5 us now.

- The first lock record was empty. The testbench waited for the logic outputs to be known with `$isunknown` on a concatenation, which Icarus 13 returns as 1 even for known bits. A reduction XOR compared with 1'bx works.
- With rst_n initialised low in its declaration, no flop saw a falling reset edge, so the reference domain stayed unknown until its first REF edge and fref went X. The testbench now drives rst_n low at 1 ps.
- At exactly 1.20 V the ring read as dead, because the table look-up took the segment above a point that equals VCTRL. The look-up now takes the segment below, so the preset point is live.
- After the edge search started to hand its state over, the ring ran 8.8 % fast (146.9 MHz at the preset). The look-ahead added up its elapsed time in floating point, took an eleventh step in a ten-step horizon, and handed over the state 1.1 ns ahead. It now counts its steps.
- Icarus functions take no output arguments and call no tasks, so the look-ups, the state equations and the number check are tasks.
- With 100 ps steps throughout, a lock took 20 s and the outside cases of the divider sweep, where the ring stalls for long stretches, over a minute each. Steps of 1 ns while no pump is on and reuse of the planned state brought a lock to 1.5 s with edge times within 2 fs of the fine-step run.
- The model bench's loop capacitance deck first read C1 as `abs(i(vc1)[0])`, which ngspice refuses on a one-point AC vector ("indexing a scalar"), so the parameter stage stopped. It takes `mag(i(vc1))` now. The same first run showed the preset hunting by 0.31 V, which led to the faster preset comparator (bias generator notes).
- The ripple stage edits core_ripple's window by text. A line that had moved would have left the 5 MHz window in place without a word, so each edited line must now occur exactly once or the bench stops.

