# Loop model

The loop model is a real-number SystemVerilog description of the analog loop, wrapped around the product divider logic. `pitro_model` in `model/pitro_model.sv` holds the phase detector, both charge pumps (the proportional one with its legs), C1, the VBP node and the ring. `pitro_model_top` in the same file has the macro's pins and instantiates `pll_logic` unchanged, with the kit's functional cell models, so the model runs the same dividers, synchronisers and edge cells as the product. Every analog quantity comes from a parameter file written from block runs at one corner. We use the model for what is too long for transistors: divider sweeps, ripple-frequency sweeps and repeated lock runs. A 4.6 us lock takes about 1.5 s in Icarus.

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
| prop_leg[2:0] | output | logic | Proportional pump legs, as pll_logic decodes them from B |

The model reads its plusargs once at time zero.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=PATH | required | Parameter file |
| +ripple_hz=F | 0 | Frequency of the ripple that the bench puts on vdda_ripple, which selects the supply sensitivity S |
| +vbp_replica | off | Square-law replica buffer with its clamp at VBP instead of the linear node (a plain rvbp) |
| +vbp_grid | off | VBP's static current and the ring rate from the large-signal grid (grid form, below) |
| +grid=PATH | the parameter file | File with the grid lines, read only with +vbp_grid |

A missing or unreadable file, a missing name, a garbled line (a wrong field count or a token that is not a number), points or grid lines out of order and a duplicated name all stop the run with `$fatal` and exit status 1. So do a grid file whose corner line differs from the parameter file's, +vbp_grid with fewer than two grid rows or with a row that does not hold currents of both signs, +vbp_grid together with +vbp_replica, and a prop_leg code of 5 to 7, which the logic never drives. `model/params.tcl` reads the same format with the same rules for the Tcl scripts.

## Parameter file

One `name value` a line, plus `point VCTRL F VBP ID`, `ripple F S` and `grid VCTRL I VBP F` lines and `#` comments. The model uses these:

| Name | Use |
|---|---|
| vdd_v | Nominal VDDA, logic high in the records |
| c1_f, c2_f | C1 on VCTRL and C2 on VBP, both returned to VDDA |
| id_300_a, i_up_300_a, i_dn_300_a | Integrating pump currents as multiples of the tail current, i_up / I_D and i_dn / I_D |
| iprop_up_300_a, iprop_dn_300_a | Proportional pump currents at prop_leg code 1 (B 7 to 12), taken the same way |
| prop_leg_gain_0 .. prop_leg_gain_4 | Optional. Proportional pump current at that code over the current at code 1, from block runs. Where a code's name is missing its gain is the nominal (3 + code) / 4, and prop_leg_gain_1 must be 1 |
| boost_gain | Integrating pump current with BOOST high over that with BOOST low |
| kvbp_hz_per_v | Ring frequency against VBP with VBN held |
| rvbp_ohm | Small-signal output resistance of the VBP buffer |
| reset_overlap_s | Phase detector reset overlap |
| fmax_hz | Tail-current ceiling of the ring |
| preset_vctrl_v | VCTRL under HOLD |
| fref_hz | REF of the lock testbench |
| point lines | F(VCTRL), the quiescent VBP_q(VCTRL) and I_D(VCTRL), linear between points |
| ripple lines | S(f), linear between lines and held beyond the ends |
| grid lines | The grid form's rows (below), in the parameter file or the file of +grid |

kvco_hz_per_v and vctrl_300_v are read only by `model/loop.tcl`, because the model takes the slope of F from the points.

## Equations

The state is vc, vb and the ring phase. vc and vb are VCTRL and VBP less the ripple on VDDA. C1 and C2 are returned to VDDA, so that is the voltage they hold, and the tables, taken at the nominal supply, are looked up with it. The outputs vctrl and vbp add the ripple back.

    I_int     = ((DN ? i_dn : 0) - (UP ? i_up : 0)) / I_D(300 MHz) x I_D(vc) x (BOOST ? boost_gain : 1)
    I_prop    = ((DN ? iprop_dn : 0) - (UP ? iprop_up : 0)) / I_D(300 MHz) x I_D(vc) x g(prop_leg)
    C1 dvc/dt = I_int
    C2 dvb/dt = I_buffer(vc, vb) + I_prop
    dphase/dt = f
    f         = F(vc) (1 + S dVDDA / VDD) + kvbp (vb - VBP_q(vc)), bounded to [0, fmax]

UP sinks current from both nodes, so VCTRL and VBP fall and the ring speeds up (kvco and kvbp are negative). g is the leg gain of the prop_leg code that pll_logic registers on ref_clk, 1 at code 1. The pump carries 3 + code units of a quarter of its B = 12 current, and the logic decodes the code from B:

| B | 4 to 6 | 7 to 12 | 13 to 18 | 19 to 27 | 28 to 63 |
|---|---|---|---|---|---|
| prop_leg | 0 | 1 | 2 | 3 | 4 |
| Nominal g | 0.75 | 1 | 1.25 | 1.5 | 1.75 |

An unknown code counts as code 1, its reset value, and a change of code integrates the state up to that instant like any other input. The VBP node is the bias generator's output resistance rvbp, as vco_range measures it, with C2:

    I_buffer  = (VBP_q - vb) / rvbp

With `+vbp_replica` the buffer is instead the quarter-scale replica with diode loads, whose tail sinks Iq = I_D / 4 and whose diodes source a square-law current, with the VBP clamp:

    I_buffer  = Iq ((Vov + VBP_q - vb) / Vov)^2 - Iq,  diodes off above VBP_q + Vov
    Vov       = 2 Iq rvbp at 300 MHz (0.54 V at tt), scaled as sqrt(I_D)
    clamp     vb >= VBP_q - (sqrt(2) - 1) Vov,  and vb <= VDDA

A segment of the point table with a dead end point (F = 0) is dead as a whole, so the ring stops for any VCTRL above the last live point (1.2 V at tt), as the table gives no frequency below the lowest live one. A stalled ring does not restart on a VBP excursion.

The phase detector sets UP on a rising fref and DN on a rising ffb, and clears both reset_overlap_s after the later one. An edge that finds its flop set is lost. HOLD clears both, holds vc at preset_vctrl_v and vb at VBP_q of it.

## Integration

BOOST comes from the product logic (pll_logic's boost), and an unknown BOOST counts as low. Every change of UP, DN, HOLD, BOOST or the ripple first integrates the state up to that instant with the old inputs, so every pump pulse delivers its exact charge. Between events the state advances by RK4 with steps of 100 ps while a pump is on and 1 ns otherwise, or shorter in the grid form (below). To place a ring edge, the model integrates a copy of the state ahead with the same step pattern, finds the half-cycle crossing by Newton steps inside the last step, rounds it to the 1 fs grid and waits until then. Any input change ends the wait and the edge is found again. The state at a planned edge is reused when nothing has changed. The testbench prints the largest edge placement error (at most 0.5 fs in the runs made, the rounding), and the edge times agreed within 2 fs with a version that used 100 ps steps throughout.

## Grid form

With `+vbp_grid` the VBP node and the ring come from a large-signal grid of block runs instead of rvbp and kvbp. `benches/vbp_grid.sp` runs bias_gen, the ring, d2s and the clock buffer with VCTRL held by a source at one row and a DC current forced into VBP, as C1 holds VCTRL over a pump pulse while the proportional pump drives VBP. The rows are vco_range's points (0.45 V, then every 0.1 V) up to the first on which the ring is dead with no current forced, plus three rows at quarter steps between the last live row and that one. On each row the currents are the row's tail current times -1, -0.7, -0.45, -0.25, -0.1, -0.04, 0, 0.04, 0.1, 0.15, 0.2, 0.25, 0.45, 0.7 and 1. Each point is an 80 ns transient read from 32 ns, and a rate counts only with a full-swing clock after clkbuf at the same rate, as in vco_range. A grid line holds VCTRL, the current into VBP, the VBP it gave and the rate, 0 where the clock failed.

The model then takes, at (vc, vb):

    I_buffer  = -I_grid(vc, vb)              the current that held VBP at vb on the grid, reversed
    f         = F_grid(vc, vb) (1 + S dVDDA / VDD)

Within a row both are linear in VBP between points. Past a row's ends the current follows the end segment, which is where the clamps act, and the rate holds its end value. Between rows both are linear in VCTRL at the same VBP, and beyond the first and last rows they are held. A segment with a dead end point is dead, as in the point table, so the ring stops between the last live row and the first dead one, and the three extra rows narrow that band to a quarter of a step. Elsewhere the ring runs wherever the grid says it does, so a stalled ring can restart on a VBP excursion. The pump cannot drive VBP past VDDA, so vb is bounded there. Under HOLD, vb is held where the grid's current is zero. C2, the pumps and their scaling with the point table's I_D(vc) are as in the linear form, and fmax is not applied, because the grid already holds the ceiling.

Where a clamp holds VBP the grid's current is steep against VBP. So that RK4 stays stable on the C2 node, both step lengths are capped at 1.5 C2 over the largest slope of the grid below VDDA.

`make vbp_grid CORNER=...` runs the deck through `signoff sim` in a scratch configuration (build/records/vbp_grid.toml, the project's own with the bench added), so the corner's header and the drawn core's extraction come from signoff. `model/grid.tcl` turns the run's log into `build/model/grid_CORNER.txt`, sorted by VCTRL and current. It refuses a log whose own counts disagree with its lines, a row without both signs of current and a row in which VBP does not rise with the current. The CPU time goes to build/records/vbp_grid_CORNER.time and a line to build/records/summary.txt.

The grids of the circuit on this branch were run on 2026-12-24 (runs vbp_grid_CORNER under build/signoff). tt has 13 rows with the ring dead from 1.3 V, ss has 9 rows with the ring dead from 0.85 V, so that of the three extra rows only 0.825 V runs (96.5 MHz, at the ss preset of 0.825 V), and ff has 15 rows, all live up to 1.8 V. They took 17.4, 11.9 and 19.5 CPU minutes. Three things in them bear on the design:

- The VBP node sinks no more than its buffer's tail, about a quarter of the row's tail current. Any larger current into VBP throws it past VDDA, to 2.5 to 2.9 V on the grid, where only the pfet junctions hold it. The proportional pump's DN current is 0.30 of the tail current at code 1 and 0.53 at code 4, so every long DN pulse takes VBP to the rail.
- The ring is slowest a little above its quiescent VBP and speeds up beyond that. On the tt rows from 0.8 to 1.225 V the minimum lies 29 to 57 mV above quiescent and only 0.1 to 2.7 % below the quiescent rate, and a static DN current of 0.04 to 0.11 of the tail current brings the rate back to where it started. With VBP at the rail the ring runs 1.2 to 1.7 times its quiescent rate (411 against 277 MHz at 1.0 V). ss behaves the same way (minimum 28 to 37 mV up on the rows from 0.7 to 0.825 V, rate back at 0.05 to 0.07 of the tail current). At ff the minimum lies 90 to 210 mV up and 5.5 to 6.6 % below, and the rate comes back only at 0.19 to 0.23 of the tail current on most rows. A DN kick therefore slows the ring by a few percent at most and speeds it up once VBP has risen a few tens of millivolts, while a current of one tail current out of VBP speeds it by 57 % (tt, 1.0 V) to 98 % (ss, 0.7 V). In lock each kick moves VBP by a few millivolts (the pump current times the reset overlap over C2, 5.8 mV at tt), so this matters only during acquisition.
- The lower clamp holds VBP 0.13 to 0.40 V below quiescent at the tail current out of it on the rows the loop uses, but on the fastest rows (0.45 to 0.6 V at tt, 0.45 and 0.5 V at ss, up to 0.7 V at ff) VBP falls to within 0.1 V of ground.

Between the largest current that the buffer still sinks and VDDA the grid has no points, because VBP jumps across that region. There the model interpolates both the current and the rate, on the 1.2 V row at tt between 1.44 V and 2.57 V. A check with VBP held by a source from 1.2 to 1.75 V on the 1.0 V and 1.2 V rows at tt (build/dev/vbp_force) found the rate flat within 1 % from 1.55 V up and at the grid's value past VDDA (413 against 411 MHz and 228 against 226 MHz), so the interpolated rate is close. The interpolated current was 4 to 5 % low at 1.75 V. The held current also fell by 0.1 % from 1.65 to 1.75 V, so the static curve is not monotone there and points held by voltage could break the grid's order. An upper clamp that sinks current as VBP rises will put points there on the next grid.

The linear node stays the model's default and the one the model row compares. The grid form is for the divider sweep. At Fref 25 MHz and B 12 it settles in 2.805 us at tt, against 2.445 us for the linear form and the transistors' 2.485 us (+13 %), and it takes about three times as long to run (5.5 s for 4.6 us). On a grid made from the linear node itself (tests/cases/model_grid_linear.txt) the grid form locks exactly as the linear form does (2.4851 us, 4.07 ps), which the tests check.

## Loop figures

`make model_loop` (model/loop.tcl) prints the loop from one corner's parameter file, with the open-loop gain

    G(s) = (Icp Kvco / (B C1 s^2)) (1 + s / wz) / (1 + s / wp) e^(-s T / 2)
    wz = 1 / (R_eff C1),  R_eff = (Iprop / Icp) rvbp |kvbp| / |kvco|,  wp = 1 / (rvbp C2)

where Icp and Iprop are the means of the up and down currents, Kvco is in Hz/V (the 2 pi of the detector and of the ring cancel) and T is the comparison period. For each setting it prints the crossover over the comparison frequency (wc_wref), the phase margin there with the C2 pole and the delay of half a comparison period (pm_deg), the pole over the crossover (wp_wc), zeta = R_eff C1 wn / 2 and wn / wref with wn^2 = Icp Kvco / (B C1), and the error transfer |1 / (1 + G)| at 5 MHz (error_5mhz). The names end in the setting's B, and prop_leg_bN gives the setting's leg code. It also prints the nominal point with the integrating pump times boost_gain, and c2_pole4_f, the C2 that puts the pole at four times the crossover at Fref 25 MHz, B 12. Over every legal setting of the divider sweep (below) it prints the lowest phase margin (pm_min_deg), the lowest and highest zeta (zeta_min, zeta_max) and the highest error transfer at 5 MHz (error_max), each with the comparison frequency and B where it falls.

At 300 MHz the figures use kvco_hz_per_v and id_300_a. At other VCO rates Kvco and I_D come from the point table at the VCTRL of that rate. The slope at each point is the centred difference over its neighbours, and both are interpolated linearly between points. The pumps are scaled with I_D, and the proportional pump also with the leg gain of the setting's B. rvbp is scaled as 1 / sqrt(I_D), because it is the 1/gm of a square-law load, as the replica form of the model already takes it. kvbp keeps its ratio to Kvco. The model itself keeps rvbp and kvbp constant.

The planned tt loop of `tests/cases/model_params_tt.txt` (integrating pump 0.19 x I_D, proportional 0.40 x I_D at code 1, C1 50 pF, C2 1.84 pF, boost_gain 4, the rest from the block runs of 2026-12-23) gives, with the nominal leg gains:

| Setting | Fref / I | B | prop_leg | VCO | wc / wref | Phase margin | wp / wc | zeta | wn / wref | Error at 5 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| Nominal | 25 MHz | 12 | 1 | 300 MHz | 0.0497 | 52.6 deg | 4.00 | 0.99 | 0.0252 | 1.21 |
| Legal corner | 50 MHz | 4 | 0 | 200 MHz | 0.0347 | 48.4 deg | 2.16 | 1.21 | 0.0155 | 1.27 |
| Legal corner | 50 MHz | 6 | 0 | 300 MHz | 0.0360 | 50.3 deg | 2.76 | 1.05 | 0.0178 | 1.31 |
| Legal corner | 10 MHz | 20 | 3 | 200 MHz | 0.0754 | 53.0 deg | 4.96 | 1.08 | 0.0347 | 1.05 |
| Legal corner | 10 MHz | 34 | 4 | 340 MHz | 0.0869 | 52.3 deg | 6.29 | 1.03 | 0.0415 | 1.09 |
| Nominal, boost on | 25 MHz | 12 | 1 | 300 MHz | 0.0616 | 22.0 deg | | 0.49 | | |

R_eff is 9963 ohm at 300 MHz, and c2_pole4_f is 1.839 pF. Without the legs zeta fell from 1.62 at B 4 to 0.59 at B 34, and B 34 missed 45 degrees by 3. With them zeta stays between 0.93 and 1.21 over every legal setting, and the lowest phase margin is 48.4 degrees, at B 4 with the pole at 2.2 times its crossover. The legs widen the loop at large B (wc / wref 0.087 at B 34 against 0.057), which is still inside the sampling limit. The boosted loop has only 22 degrees, so the boost must be off before the phase settles.

On the circuit of this branch, with the parameter files of the model bench's params stage (`MODEL_STAGE=params`, runs params_CORNER under build/dev, nominal leg gains because the block runs have no legs yet):

| Corner | Setting | prop_leg | wc / wref | Phase margin | wp / wc | zeta | wn / wref | Error at 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 25 MHz, B 12 | 1 | 0.0394 | 53.5 deg | 9.01 | 0.74 | 0.0247 | 1.17 |
| | 50 MHz, B 4 | 0 | 0.0282 | 56.4 deg | 4.73 | 0.91 | 0.0152 | 1.23 |
| | 50 MHz, B 6 | 0 | 0.0290 | 54.4 deg | 6.13 | 0.78 | 0.0175 | 1.22 |
| | 10 MHz, B 20 | 3 | 0.0585 | 54.7 deg | 11.4 | 0.81 | 0.0341 | 1.07 |
| | 10 MHz, B 34 | 4 | 0.0674 | 52.6 deg | 14.5 | 0.77 | 0.0407 | 1.11 |
| ss_1v62_m40c | 25 MHz, B 12 | 1 | 0.0656 | 58.3 deg | 6.63 | 1.11 | 0.0292 | 1.34 |
| | 50 MHz, B 4 | 0 | 0.0478 | 57.5 deg | 3.51 | 1.35 | 0.0182 | 1.41 |
| | 50 MHz, B 6 | 0 | 0.0484 | 58.5 deg | 4.50 | 1.18 | 0.0206 | 1.36 |
| | 10 MHz, B 20 | 3 | 0.0992 | 55.8 deg | 8.45 | 1.21 | 0.0407 | 1.16 |
| | 10 MHz, B 34 | 4 | 0.1242 | 52.3 deg | 9.60 | 1.23 | 0.0503 | 1.25 |
| ff_1v98_125c | 25 MHz, B 12 | 1 | 0.0405 | 60.3 deg | 6.26 | 1.02 | 0.0196 | 1.18 |
| | 50 MHz, B 4 | 0 | 0.0274 | 58.7 deg | 3.31 | 1.24 | 0.0114 | 1.21 |
| | 50 MHz, B 6 | 0 | 0.0298 | 59.3 deg | 4.25 | 1.08 | 0.0138 | 1.24 |
| | 10 MHz, B 20 | 3 | 0.0572 | 61.2 deg | 7.93 | 1.11 | 0.0255 | 1.05 |
| | 10 MHz, B 34 | 4 | 0.0716 | 59.3 deg | 9.86 | 1.07 | 0.0328 | 1.10 |

Over every legal setting the phase margin stays at or above 51.6 degrees (tt, 10 MHz, B 27), 52.3 (ss, 10 MHz, B 34) and 58.7 (ff, 50 MHz, B 4), and zeta within 0.70 to 0.91 at tt, 1.04 to 1.39 at ss and 0.96 to 1.24 at ff. The highest error transfer at 5 MHz is 1.48, at ss with a comparison of 25 MHz and B 13, where the first step of the legs (1.25) meets a loop that the ss kvbp already makes wide. At B 12 it is the 1.34 of the pending ripple row, so the legs raise the 5 MHz transfer for the settings just above a step.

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

A first grid form missed the row, so it did not become the default. Its block deck ran bias_gen, the ring and d2s at five VCTRL rows with ten DC currents into VBP each, scaled to the row's tail current (3.8 CPU minutes at tt), and the model bench with it gave 1.365 us against 1.005 us (+35.8 %). The grid form is now in the model for the divider sweep (grid form, above). Three things came out of that first grid that matter for the design:

- Along the transistors' own VCTRL and VBP the grid's ring rate is 0.89 to 1.08 times the transistor rate during acquisition, so the ring is described well. Pulling VBP down speeds the ring at about -640 MHz/V, three times the small-signal kvbp, and the clamp stops VBP about 0.25 V below its quiescent value.
- Rebuilt from the transistor record's UP and DN edges, each long UP pulse steps VCTRL 4 to 9 % more in the model than on transistors, so the in-circuit pump current or C1 is a few percent off. That was not traced.
- The transistor lock time itself depends on the release phase. pll_lock with the first REF edge at 35.1 ns instead of 5.1 ns settled in 1.435 us instead of 1.005 us, and the grid model spread from 0.98 to 2.08 us over 16 phases. One run on each side cannot settle a 20 % comparison reliably.

That first grid model, without the legs, also fell into the limit cycle that the transistors show at Fref 10 MHz and B = 34 (period about 1 us, VCTRL 0.75 to 1.22 V, VBP 0.56 to 1.80 V, against 1.0 to 1.3 us, 0.78 to 1.23 V and 0.48 to 1.78 V on transistors), and in its divider sweep 10 of the 20 legal cases (B of 19 and above at low reference rates) did the same. The linear model locked all of them. This points at the proportional path at large B as a design fault, listed in the pending list, and it means the linear model's agreement at B = 12 says nothing about large B.

At ss the vco_range table has its last live point at 0.80 V (111 MHz) and the next, dead, point at 0.90 V, and the preset sits at 0.81 V. The model interpolates towards zero there, so the first DN pulse after release stops its ring, while the transistor ring ran on at 87.5 MHz. The grid's extra rows narrow that band to 0.825 to 0.85 V. The row asks only for tt.

The static offset agrees with its hand value, the pump mismatch over the reset overlap.

Settling depends on the phase at which HOLD lets go. `make model_phases` moves the first REF edge over one REF period in 16 steps. With tests/cases/model_params_tt.txt it gave 0.87 to 0.95 us with the linear node and 1.01 to 1.29 us with the replica buffer where the ring ran on, and in 3 of the 16 phases (first REF edge at 32.6, 35.1 and 37.6 ns) the ring stalled after release, as at ss.

Still left out: the bias amplifier's delay from VCTRL to VBN at low current, the pump buffers' recovery after long pulses, the delays of the receiver, edge cells and buffers, and, in the linear form, the large-signal kick of the proportional path at large B (the transistors go into a limit cycle at Fref 10 MHz and B = 34, where the linear form locks and the grid form does not). The cosimulated dividers of pll_lock also start from Verilator's all-zero state, with fb_count at 0 instead of its reset value, which shifts the feedback phase at release.

## Divider sweep

`make divider_sweep PARAMS=... GRID=...` locks the grid form from reset at every legal divider setting with REF at 10, 25 and 50 MHz: Fref / I from 10 to 50 MHz and a VCO of Fref / I x B from 200 to 340 MHz, with I from 1 to 8, B from 4 to 63 and O at 2. That gives 15 settings at 10 MHz, 18 at 25 MHz and 45 at 50 MHz, 78 in all. GRID defaults to the parameter file itself when it holds grid lines, and to build/model/grid_CORNER.txt of the file's corner otherwise. Both files are read with the model's rules before the first run.

Reset is released at 0.8 us, and each run stops 137 comparison periods later. `measure/lock.tcl` reads the record with an output window of 5 B cycles, which is ten comparison periods, so the window spans whole periods of the reference-rate pattern. A setting is met when lock.tcl passes it, its phase is settled within 125 comparison periods of the release (5 us at a 25 MHz comparison, 12.5 us at 10 MHz) and its output is within 100 ppm. lock.tcl itself fails a ring that runs below 50 MHz over any four cycles. The run goes on for 12 periods past the limit because lock.tcl takes its final phase from the last ten. A record that lock.tcl refuses for a stall is read again without the floor, to give the settling time beside the reason.

The table has one row a setting: Fref, I, B, the comparison frequency, the VCO rate, the prop_leg code that the logic drove, the settling time in us and in comparison periods, the lowest ring rate over four cycles after release (counted as lock.tcl's stall check counts it, the ends of the record included) and "met" or the reasons for the miss. It is printed as the runs end and written to build/model/divider_sweep_CORNER.txt, and the target exits 1 if any setting missed. Two runs go at once (one with JOBS=1), and the records stay under build/model/divider_sweep/CORNER.

The sweeps of 2026-12-24 used the parameter files of the model bench's params stage at each corner (build/dev/params_CORNER, copied to build/dev/model_params_CORNER.txt) with the grids above, on the circuit of this branch, and nominal leg gains:

| Corner | Met | Settling of the met settings (comparison periods) | Misses |
|---|---|---|---|
| tt_1v80_27c | 50 of 78 | 24.7 to 124.8, mean 71 | 28: every one at a comparison of 10 or 12.5 MHz, all but one with B of 19 and above (legs 3 and 4) |
| ss_1v62_m40c | 68 of 78 | 18.7 to 87.6, mean 46 | 10: eight ring stalls after release, B 5 at 50 MHz and B 22 at 10 MHz not settled |
| ff_1v98_125c | 77 of 78 | 31.1 to 107.6, mean 64 | 1: B 4 at 50 MHz settles in 116 periods with Fout still 243 ppm off |

At tt, 24 of the 28 misses are still in the limit cycle that the transistors show at Fref 10 MHz and B 34 (bench document) when the run ends: a DN pulse of the 0.45 or 0.53 x I_D that legs 3 and 4 give throws VBP to the rail, where the ring runs faster instead of slower, the feedback slips, and VCTRL swings by about 0.2 V with a period of about 4.5 us. Three more (B 19 at 12.5 MHz with I 2 and I 4, B 22 at 10 MHz with I 5) left the cycle between 7 and 10 us and were still settling. The last (Fref 50 MHz, I 4, B 16) went through the same cycle and stalled the ring at 48.8 MHz at 9.6 us. At the same comparison frequency and B the outcome depends on the release phase, for example B 24 at 10 MHz missed with I 1 and met with Fref 50 MHz and I 5, so the loop sits at the border of the cycle there rather than inside it. All settings at comparisons of 16.7, 25 and 50 MHz were met. The linear form on the same tt parameter file (a scratch copy of the sweep without +vbp_grid, build/dev/linear_sweep_tt.txt) settles every setting within 90.3 periods and falls into no cycle, though seven of its settings are refused for a stall just after release, as before, because VCTRL rises above the last live point of the ring table. So the misses come from the large-signal VBP node, which the linear form cannot show.

At ss the stalls fall between 0.2 and 7.5 us after release, at VCO rates of 200 to 230 MHz at a 10 MHz comparison, and at 25 MHz with B 12 and 13, where the ring drops to 47 to 49 MHz at 0.97 us and the loop still settles in 55 and 103 periods. The ss preset of 0.825 V is 25 mV below the row at which the ring is dead with no current into VBP, so a DN pulse soon after release takes the model's ring into the dead band. The tables are build/model/divider_sweep_CORNER.txt.

The sweep of 2026-12-23 (the bench document) ran every B code once with the I and O codes stepping alongside, with the linear node and without the legs. It is kept there as a record.

## Ripple sweep

`make ripple_sweep` puts 20 mV peak on VDDA at 13 frequencies from 0.5 to 25 MHz and reads the CLKOUT period deviation with `measure/clock.tcl` over an even number of whole ripple periods from 5 us. It writes `build/model/ripple_sweep.txt` (Hz, ps). The model leaves out the delay between the VCO and CLKOUT and ripple on VDDD, so its figure covers the VCO frequency modulation and the loop's answer to it, including the proportional pump's reference-rate steps.

The sweep recorded in the bench document used the model bench's parameter stage at tt on the redesigned loop, with the ring's measured ripple response at six frequencies (run pr_tt under build/dev) and the linear VBP node. At 5 MHz the model gives 18.3 ps, against 25.0 ps for the transistors with ripple on VDDA alone and 26.6 ps on both supplies. There is no peak near the loop's bandwidth any more, and the deviation rises above 5 MHz only with the ring's own sensitivity (0.24 %/% at 25 MHz, 33.0 ps). The previous loop gave 50.0 ps at 5 MHz with a peak of 54.8 ps near 4 MHz.

## Design failures

- The first tt grid ran its positive currents at 0.04, 0.1, 0.25, 0.45, 0.7 and 1 times the tail current, and every point from 0.25 up landed past VDDA, so the region the loop visits during acquisition had no points. That run was stopped in its fifth row, and the points at 0.15 and 0.2 were added.
- In a trial of the grid deck, ngspice's compose read a list of bare negative numbers as one subtraction, and the vector came out three values long. The negative ratios are bracketed now.
- After the loop was slowed, every point of the ripple sweep was refused as still settling (181 to 673 ppm off), because its window opened at 3 us and the loop settles about 2.4 us after the release at 0.8 us. The window opens at 5 us now.

- The first lock record was empty. The testbench waited for the logic outputs to be known with `$isunknown` on a concatenation, which Icarus 13 returns as 1 even for known bits. A reduction XOR compared with 1'bx works.
- With rst_n initialised low in its declaration, no flop saw a falling reset edge, so the reference domain stayed unknown until its first REF edge and fref went X. The testbench now drives rst_n low at 1 ps.
- At exactly 1.20 V the ring read as dead, because the table look-up took the segment above a point that equals VCTRL. The look-up now takes the segment below, so the preset point is live.
- After the edge search started to hand its state over, the ring ran 8.8 % fast (146.9 MHz at the preset). The look-ahead added up its elapsed time in floating point, took an eleventh step in a ten-step horizon, and handed over the state 1.1 ns ahead. It now counts its steps.
- Icarus functions take no output arguments and call no tasks, so the look-ups, the state equations and the number check are tasks.
- With 100 ps steps throughout, a lock took 20 s and the outside cases of the divider sweep, where the ring stalls for long stretches, over a minute each. Steps of 1 ns while no pump is on and reuse of the planned state brought a lock to 1.5 s with edge times within 2 fs of the fine-step run.
- The model bench's loop capacitance deck first read C1 as `abs(i(vc1)[0])`, which ngspice refuses on a one-point AC vector ("indexing a scalar"), so the parameter stage stopped. It takes `mag(i(vc1))` now. The same first run showed the preset hunting by 0.31 V, which led to the faster preset comparator (bias generator notes).
- The ripple stage edits core_ripple's window by text. A line that had moved would have left the 5 MHz window in place without a word, so each edited line must now occur exactly once or the bench stops.

