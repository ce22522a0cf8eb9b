# Benches and their cost

Every row of the specification has a bench under `benches/`, a plain ngspice deck that signoff runs at each corner of the locked limits, except pll_ripple and pll_current, which are command benches (see below). REF enters through 50 ohm with 200 ps edges, every block drives its next stage, and CLKOUT drives a sky130_fd_sc_hd__clkbuf_16 input and 50 fF. Figures of the whole-circuit benches come from the Tcl scripts in `measure/`, which read the waveforms that the decks write and find interpolated crossings on analog nodes. The block benches still take their figures from ngspice `meas` lines inside the decks. The ring (vco, with its delay cells) and bias_gen are simulated from their extracted layouts in every bench that holds them. `make crossings` runs the block benches at the corner crossings (results in the VCO notes).

| Bench | Circuit and condition | Figures | Script |
|---|---|---|---|
| pll_lock | Whole circuit from the power-up state (C1 and C2 discharged, so VCTRL and VBP start at VDDA), reset held for 0.8 us while the HOLD preset brings VCTRL to its start point, dividers cosimulated behind their kit edge cells, 5 us. A ring that runs slower than 50 MHz over any four cycles after release fails the bench | fout_error_ppm, duty_pct, settle_us, spo_ps, vctrl_release_v, peak_vco_mhz, vco_min_mhz | measure/lock.tcl |
| pll_ripple | Whole circuit started near lock with 20 mV peak at 5 MHz on VDDA and VDDD, dividers cosimulated, lock checked and period read from 0.2 to 1.0 us | period_pp_ps, fout_error_ppm | measure/clock.tcl |
| pll_current | Whole circuit started near lock, lock checked and current read from 0.2 to 0.6 us, plus the synthesised dividers on transistors over one reference period on the loop's own clocks | idd_ma (idd_core_ma plus idd_logic_ma) | measure/clock.tcl |
| overshoot | pll_core as built with REF idle, UP set by one edge on FREF_G and held because FFB_G stays low, VCTRL from 0.45 V, gate-level logic with B = 12 on VCOCLK, 10 to 190 ns | lost_edges, peak_mhz | measure/count.tcl |
| vco_range | bias_gen, vco, d2s and clkbuf over VCTRL from 0.45 V, with Kvco, kvbp and I_D at 300 MHz | fmin_mhz, fmax_mhz | deck |
| vco_supply | As vco_range at 300 MHz with VCTRL held as an offset from VDDA, VDDA stepped by 1 % | sens_pct_per_pct | deck |
| ramp_supply | pll_core with the pumps idle (legs at B = 12's code) and the VCO clock's loads, started from a 100 ns supply ramp from 0 V with HOLD until 1.08 us, VCTRL then walked by a 10 uA bench pump to the 300 MHz drop below VDDA (found first from the operating point) and held there, VDDA stepped by 1 % at 5.2 us; the project's own row ramp_supply_sensitivity holds it to the specification's 0.2 %/% | sens_pct_per_pct, ramp_rate_mhz, drop_v | deck |
| cp_match | cp with bias_gen at the VCTRL of 300 MHz found in each sample, 30 fixed-seed samples | mismatch_pct | deck |
| bias_loop | Loop gain of the bias amplifier over the VCTRL window and at the 300 MHz point (the loop is opened between the drawn block's REP and SENSE pins), and of the pump buffer at the VCTRL of 340, 300 and 200 MHz | phase_margin_deg, ugb_300_mhz, pm_300_deg | deck |
| bias_startup | Supply ramps of 100 ns and 10 us with HOLD released after | start_us | deck |
| bias_restart | bias_gen, vco, d2s and clkbuf with the supply up and VCTRL pulled toward VDDA by 10 uA from the 300 MHz point, outside CI (`make bias_restart`) | restart_us | deck |
| delay_noise | .noise on one delay cell at 300 MHz, turned into a period jitter estimate | period_jitter_rms_ps | deck |
| model | Command bench (benches/model.tcl): the block runs vco_range, cp_match, pfd_cp, bias_loop, vco_supply, the HOLD preset (benches/lib/preset.sp) and the loop capacitance (benches/lib/loop_cap_ac.sp) write the model's parameters, pll_lock runs on transistors alongside, then the model locks from reset with the same release, and both records go through measure/lock.tcl | lock_time_error_pct, model_settle_us, transistor_settle_us, wn_wref_b4/12/34, zeta_b4/12/34 | measure/lock.tcl |
| logic_bench | Command bench, no corners: tests/logic/logic_bench.sv around pitro_model_top (the model with the product RTL) in Icarus | failures | tests/logic/logic_bench.tcl |
| logic_reset | Command bench, no corners: tests/logic/pll_logic_reset_tb.sv, the product logic from an all-unknown start in Icarus | unknown_outputs | deck of the test itself |
| logic_flow | Command bench, no corners: flow/logic_flow.tcl, the stock ORFS flow on sky130hd with slow and fast Liberty, 5 % derate, clocks at the measured VCO peaks and slews | route_violations, setup/hold slack at slow and fast | measure/flow.tcl |
| pfd_cp | pfd and one cp on a stand-in bias, reset pulse, skew and charge against phase | (no row) | deck |
| core_ripple | bias_gen, vco, d2s and clkbuf at 300 MHz with VCTRL held as an offset from VDDA and 20 mV at 5 MHz on VDDA, in `signoff/pitro_core.toml` with the project's own row core_ripple_sensitivity (at most 0.12 %/%) | core_period_pp_ps, core_dynamic_sens_pct_per_pct | deck |
| vctrl_leak | bias_gen, vco, d2s, loop_cap and both pumps idle, DC at the VCTRL of 300 MHz with HOLD off; no row | vctrl_leak_na, pump_ua, spo_leak_25mhz_ps, spo_leak_10mhz_ps | deck |
| tap_ac | bias_gen, vco and d2s with an AC source in series with VDDA and VCTRL held from VDDA, outside CI (`make tap_ac`) | tap_error_10hz_pct, tap_error_100khz_pct, tap_error_5mhz_pct | deck |

## The supply step after a ramp

ramp_supply runs its 300 MHz search and its ramp run in one deck, switching between them with `alterparam` and `reset`. The bench pump on VCTRL is a B source whose expression names its parameters bare (`drop`, `hold_from`). Written in braces there, they kept their first values after `alterparam`, and the first version of the deck searched at one drop seven times. The search holds VCTRL from the operating point at full supply, so the drop it finds is the settled core's, and the ramp run then shows whether the core after a ramp still runs near 300 MHz at that drop (299.6 MHz at every corner in the CI run of 2026-12-25).

## Benches that start near lock

pll_ripple and pll_current start from the locked state instead of from reset, so that their windows open on a locked loop a few hundred nanoseconds into the run. `benches/near_lock.tcl` runs them. It writes each deck from the corner's header (`$SIGNOFF_HEADER`), the cells (`$SIGNOFF_NETLIST`) and the bench file, and stops with an error on any ngspice error or missing result.

First it runs `benches/lib/vco_search.sp`, which holds bias_gen, vco, d2s and the VCO clock buffer with the loads they have in pll_core, and forces VCTRL. A secant search on the ring's rate over ten cycles stops within 0.01 MHz of 300 MHz (five or six 75 ns runs). The last run at the point found records the first VCO clock edges after the same `.ic` kick that the whole circuit gets, and the delay of the REF receiver.

The whole-circuit deck (`benches/lib/near_lock.sp` after `benches/lib/pll_cosim.sp`) then starts with VCTRL set by `.ic` to the value found, VBP from the operating point, both phase detector flops clear and HOLD low. Reset is released between two VCO edges after 10 ns. The two dividers must then give their first edges together:

| Divider | First edge after reset release | How the bench meets it |
|---|---|---|
| div_fb (cosimulated) | ffb on the 17th VCO edge | The 25 MHz REF train starts on the predicted 17th edge, less the receiver delay |
| div_ref (cosimulated) | fref on the 4th REF edge | Three 2 ns REF pulses go in during the 12 ns before the train |

From a true reset, as on transistors, div_fb gives its first ffb on the 7th VCO edge. Verilator starts the half-rate counter at zero, and its clock has no edge during reset, so the cosimulated one takes ten edges more. At tt the first phase error was 17 ps, and the error stayed within 20 ps of its final value (-12 ps) from there on.

`measure/clock.tcl` prints a figure only for a locked window, which means every reference edge in it has its feedback edge, the mean phase error is within 500 ps, the mean errors of the two halves of the window differ by at most 20 ps, and the output frequency is within 100 ppm. The frequency is the mean over whole groups of `--cycles` output periods (30, one ripple period, in pll_ripple and 6, one reference period, in pll_current), because the ripple swings the output phase by up to ±550 ps (ss) and a mean over part of a ripple period would read that as a frequency error.

In pll_current the counters draw nothing in cosimulation, so a second deck (`benches/pll_current_logic.sp`) runs the synthesised pll_logic with the VCO clock buffer on its own supply. It is clocked by the last 50 ns of the whole run's d2s output and REF pin, replayed as pwl sources, and its current is averaged over one reference period (one whole feedback division) after 10 ns. The reference domain is still in reset there (it needs three REF edges), and its share at 25 MHz is small. The sum counts the three edge cells and the clock buffer twice, once in each run, so it errs high by their share. A run that leaves HOLD asserted or VCTRL held by the preset fails the lock check, so it prints no figure.

## CPU time

The CI run of `.ci/run` on a clean clone on 2026-12-24 (empty HOME, both configurations side by side on 8 cores) took 28.5 minutes of wall time (1711 s), within the 30 that CI aims at. The spec group of `pitro.toml` took 25.4 minutes and its three faults 2.6 minutes after it; `pitro_core.toml` was done after 6.7 minutes. The minutes below are wall times of each run inside that CI run, read from its run folders, with up to ten simulations sharing the 8 cores in the first 20 minutes, so they are longer than the CPU times of single runs (last column, `signoff sim` runs of the same day under build/dev).

| Bench | Start | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | CPU of one run at tt |
|---|---|---|---|---|---|
| model (its own lock to 4.2 us, block runs beside it) | 0.3 | 20.9 | | | 27.6 min for both simulations |
| pll_lock (5 us) | 0.3 | 23.3 | 22.7 | 21.8 | 18.0 min (15.9 at ss and ff) |
| pll_ripple | 0.3 | 10.9 | 10.3 | 10.0 | 6.0 min |
| pll_current (1.4 us) | 0.3 | 13.5 | | | 10.1 min |
| overshoot (240 ns, VCO clock domain of the logic) | 10.2 | 7.8 | 7.4 | 8.4 | 7.7 min (13.2 with the whole logic) |
| vco_range | 13.8 | 1.4 | 1.2 | 1.7 | 1.3 min |
| vco_supply | 18.0 | 1.2 | 1.5 | 1.1 | 1.0 min |
| cp_match, 30 samples | 19.2 | 1.6 in all | | | |
| bias_loop | 20.6 | 3.8 | 3.6 | 3.7 | 2.8 min |
| bias_startup | 20.8 | 3.0 | 2.7 | 2.9 | |
| delay_noise | 23.0 | 0.9 | 1.1 | 0.9 | 0.8 min |
| logic_flow, logic_bench, logic_reset | 23.9 | 1.8, 0.9, under 0.1 | | | |
| faults of pitro.toml | 25.6 | 2.6 in all (pump_source_half, 30 samples of cp_match on two workers) | | | |
| core_range, core_ripple (pitro_core.toml) | 0.3 | 2.4, 3.4 | 1.9, 3.3 | 2.7, 3.3 | |

The previous clean-clone runs took 45.0, 37.2 and 30.2 minutes (the last with the model row first in the locked file) and, earlier on this day with the changes below but the restart case still in bias_startup and cp_match's old search, 31.0 minutes. What brought it down:

- The overshoot bench runs only the VCO clock domain of the gate-level logic (logic notes), 7.7 instead of 13.2 CPU minutes at tt with the same figures.
- The model bench's own lock and the model stop at 4.2 us, where the comparison has what it needs.
- The restart case left bias_startup for `make bias_restart`, about 1.5 CPU minutes a corner at the end of the spec group.
- cp_match's search starts at the drawn core's 300 MHz points and stops within 0.1 MHz, one to three short transients a sample instead of four. This matters most in the pump fault, which signoff runs on two workers.
- `set xtrtol` on the cosimulated benches would have halved pll_lock, but it moved the static phase offset by 4 to 8 ps, so the benches keep ngspice's trtol of 1 (integration notes).

The pll_lock runs now set the end of the spec group, at 18 CPU minutes at tt. The longer records that the next work needs (lock at the ends of the legal region) do not fit, so they stay make targets.

## Loop figures at the three corners

`make model_loop PARAMS=FILE` on the parameter files that the model bench's parameter stage wrote from block runs on the drawn core (`MODEL_STAGE=params signoff sim signoff/pitro.toml model --corner CORNER`), with C1 of 51 pF, the integrating pump at 0.19 and the proportional pump at 0.30 of the tail current, and C2 of 1.0 pF. These are model figures. The targets at Fref 25 MHz, B 12 are an error transfer of at most 1.3 at 5 MHz and at least 45 degrees. The files are runs px_tt_1v80_27c, px_ss_1v62_m40c and px_ff_1v98_125c under build/dev (2026-12-24, 8.1 to 8.4 CPU minutes each). The ff row replaces an earlier one scaled from a run of the 0.27 pump, which it matches within 0.01 in every column.

| Corner | wc / wref | Phase margin | wp / wc | zeta | wn / wref | Error at 5 MHz |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.0394 | 53.5 deg | 9.0 | 0.74 | 0.0247 | 1.174 |
| ss_1v62_m40c | 0.0656 | 58.3 deg | 6.6 | 1.11 | 0.0292 | 1.344, over the 1.3 target |
| ff_1v98_125c | 0.0405 | 60.3 deg | 6.3 | 1.02 | 0.0196 | 1.179 |

The damping differs over the corners because kvbp over Kvco does (0.27 at tt, 0.43 at ss, 0.34 at ff), although the self-biased form keeps the rest of the loop in ratio, so at ss the crossover sits at 0.066 of the reference against 0.039 at tt, and C2's pole adds enough lag at 5 MHz to lift the error transfer over the target. Four loops have been tried for it:

| Loop | Error at 5 MHz, ss | What else moved | Kept |
|---|---|---|---|
| Proportional pump 0.40, an earlier C2 | 1.41 | | no |
| Proportional pump 0.27, C2 1.5 pF (runs px2_CORNER) | 1.30 | zeta 0.66 at tt; in CI the model settled 21.6 % slower than the transistors (2.925 against 2.405 us) and the model row failed | no |
| Proportional pump 0.30, C2 1.0 pF | 1.34 | | yes |
| Proportional pump 0.30, C2 0.52 pF (16 x 16 um, runs c2h_* in a scratch copy) | 1.298 | see below | no |

A scan of the model's figures over the proportional pump, the integrating pump and C2 found only two settings that reach 1.3 at ss with the rest held: the proportional pump at 0.27 again, or C2 halved. Halved, C2's pole moves to 12 to 18 times the crossover and the phase margin rises at every corner (56.7, 62.4 and 64.7 degrees). On transistors that loop gave 27.72, 43.78 and 28.96 ps on the ripple row (tt, ss, ff), against 27.7, 45.5 and 28.1, locked from reset in 2.73, 2.45 and 2.73 us against 2.49, 2.45 and 2.85, and the model bench read -8.8 %. Two of the five fixed-seed mismatch samples of `make spo_mismatch` had not settled by the end of the 5 us record, where all five settle by 3.17 us with 1.0 pF (below). In both the detector slipped cycles until about 2.4 us, the boost was released with 10 to 11 ns of phase error left, and the phase then came within 100 ps only at about 4.7 to 4.8 us, and still moved by more than 100 ps over the last ten reference cycles. So C2 stays at 1.0 pF, and the ss figure stays open (pending: loop_error_transfer_ss).

Those were the loops before the proportional pump had legs. With the legs from B (notes on the divider logic), the parameter stage of the committed circuit (runs px_CORNER under build/dev of 2026-12-24) gives these figures over all 78 legal settings:

| Corner | zeta, B 12 at 25 MHz | zeta over the legal region | Lowest phase margin | Error transfer at 5 MHz, B 12 | Boosted loop, B 12 |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.746 | 0.705 to 0.916 | 51.9 deg (B 27) | 1.18 | zeta 0.74, 40.3 deg |
| ss_1v62_m40c | 1.108 | 1.033 to 1.393 | 52.0 deg (B 34) | 1.34 | zeta 1.10, 39.1 deg |
| ff_1v98_125c | 0.919 | 0.860 to 1.117 | 59.0 deg (B 27) | 1.17 | zeta 0.95, 47.9 deg |

At the ends of the legal region the phase margin at tt is 56.5 degrees at Fref 50 MHz with B 4, 54.6 with B 6, 54.9 at Fref 10 MHz with B 20 and 52.8 with B 34 (57.6, 58.5, 55.9 and 52.0 at ss). Before the legs, B 34 had 35 degrees and zeta 0.44 at tt. The boost now doubles the proportional pump too, so the boosted loop keeps its damping.

## Recorded runs

Runs that are too long or too special for CI are make targets. Each writes a scratch configuration under `build/records/` with the project's own configuration and its extra benches, derives its decks from the CI decks by exact text edits (a deck that no longer holds the edited line stops the run), runs `signoff sim` into its own folder under `build/signoff/`, and appends one line a run to `build/records/summary.txt` with its figures, a verdict and its CPU time. A run with a missing figure is a failure. At most three runs go at once, fewer with `RECORD_CORES=N`. Every figure below is from the drawn core (vco and bias_gen) extracted and the other blocks as schematics, on 2026-12-23, on a machine shared with other runs, so wall times are longer than CPU times.

| Target | What it runs |
|---|---|
| `make startup_slow_ramp` | bias_startup with the 10 us ramp replaced by 100 us (the 100 ns ramp stays in), at tt, ss and ff. start_slow_us is the 100 us ramp alone |
| `make bias_restart` | The ring with VCTRL pulled toward VDDA as when REF is missing, at tt, ss and ff |
| `make ripple_split` | pll_ripple as in CI, with the ripple on VDDA alone and on VDDD alone, at tt and ss |
| `make ripple_ramp` | pll_lock's whole circuit from a 100 ns supply ramp from 0 V with no initial condition, RST_N released 0.8 us after it, and pll_ripple's 20 mV at 5 MHz on VDDA and VDDD from 5 us after release; the period is read from 6.1 to 6.9 us as pll_ripple reads it, at ss |
| `make legal_lock` | pll_lock from reset at Fref 10 MHz with B 34 (to 11 us) and at Fref 50 MHz with B 4 and B 6 (to 4.5 us), at tt, ss and ff |
| `make spo_mismatch` | pll_lock from reset, five fixed-seed mismatch samples at tt, static phase offset over the last ten reference cycles |

### Start-up after a 100 us supply ramp

The limit is that of the bias_startup row, 1 us from HOLD release.

| Corner | Folder | start_slow_us | start_us (both ramps) | restart_us | CPU | Result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | startup_slow_tt_1v80_27c | 0.047 | 0.047 | 0.81 | 17.5 min | met |
| ss_1v62_m40c | startup_slow_ss_1v62_m40c | 0.023 | 0.300 | none | 15.4 min | met |
| ff_1v98_125c | startup_slow_ff_1v98_125c | 0.296 | 0.296 | 0.55 | 16.0 min | met |

The slow ramp starts the ring at every corner. The restart case of the same deck (no row of its own) printed no figure at ss. There VCTRL was pulled up to 1.023 V, where the floor held it, but the clock was no longer full swing at 3.8 us. The restart search of the same run read 0 MHz at VCTRL 0.72 and 0.82 V, so at ss the floor holds VCTRL inside the range where the ring is dead. This is the case that ref_stop_restart is about, and it fails at ss.

The restart case was part of bias_startup until 2026-12-24, when it moved to a deck of its own, `benches/bias_restart.sp`, which `make bias_restart` runs at the three corners. In CI it cost about 1.5 CPU minutes a corner at the end of the spec group, for a figure that no row judges and that silently went missing at ss. Its first runs (folders bias_restart_CORNER, 1.5 to 1.7 CPU minutes each) gave the same figures as above: 0.804 us at tt, 0.549 us at ff, and no figure at ss, where the floor holds VCTRL in the range where the ring is dead (pending: ref_stop_restart).

### Static phase offset with mismatch

The limit is the specification's 50 ps. Each sample draws its own mismatch for every device (fixed seeds 1 to 5 in `signoff sim --samples`), so the pumps, the phase detector and the ring all differ from the typical circuit. Each sample is pll_lock as in CI, from reset with HOLD and the boost, and lock.tcl reads its offset over the last ten reference cycles of the 5 us record. The five samples ran side by side on 2026-12-24 (folder spo_mismatch_tt_1v80_27c, 91.7 CPU minutes in all).

| Sample (tt_1v80_27c) | spo_ps | settle_us | fout_error_ppm | Result |
|---|---|---|---|---|
| 1 | -10.02 | 2.61 | 3.02 | met |
| 2 | 3.38 | 3.17 | 5.93 | met |
| 3 | -19.04 | 2.49 | -16.81 | met |
| 4 | 11.13 | 3.17 | 3.63 | met |
| 5 | 17.72 | 2.29 | -2.38 | met |

All five are within 50 ps, the widest at -19.0 ps, and they settle within 2.29 to 3.17 us of release, inside the lock row's 1 us of reserve. The same seeds on the C2 of 0.52 pF that was tried for the error transfer (above) gave -2.03, -18.82 and 17.58 ps in samples 1, 3 and 5, and samples 2 and 4 had not settled by the end of the record (folder spo_mismatch_c2half_tt_1v80_27c).

The first form of this run started near lock, as pll_ripple does, and it did not work for the slower loop. The near-lock search runs the ring alone, and with mismatch its devices draw other values than the same devices in the whole circuit, so a sample starts off its own 300 MHz point (first phase errors of 3.2 to 17 ns), and the near-lock decks hold the boost off. On the previous loop two samples settled within 2.2 us (-12.6 and 9.7 ps). On this one, three of five were still 147 to 3400 ppm off at 2.2 us, sample 4 still slipping cycles (folder spo_mismatch_nearlock_tt_1v80_27c). A start from reset costs about 18 CPU minutes a sample against 16, and every sample locks.

### Lock at the ends of the legal region

`make legal_lock` runs pll_lock's start with the divider pins and REF of three settings at the ends of the legal region. lock.tcl reads each over its last microsecond of output cycles. A setting is met when it locks within 100 ppm, settles within 125 comparison periods of reset release (12.5 us at 10 MHz, 2.5 us at 50 MHz) and the ring never runs under 50 MHz over four cycles. The runs of 2026-12-24 (folders legal_SETTING_CORNER, five at a time) were made before the last change of bias_gen, which set the amplifier's pfet-half copy from a quarter to 0.35 of a tail and the upper clamp's follower from 24 to 8 um for the core's 5 MHz sensitivity. They were not run again on that change for time:

| Setting | Corner | settle_us | fout_error_ppm | spo_ps | VCTRL at release | Lowest and highest ring rate | CPU | Result |
|---|---|---|---|---|---|---|---|---|
| Fref 10 MHz, B 34 | tt_1v80_27c | 5.41 | 0.02 | -12.5 | 1.182 V | 146 to 526 MHz | 51.3 min | met |
| Fref 10 MHz, B 34 | ss_1v62_m40c | 3.71 | 2.33 | 20.6 | 0.813 V | 103 to 545 MHz | 48.9 min | met |
| Fref 10 MHz, B 34 | ff_1v98_125c | 6.21 | -0.12 | -22.9 | 1.600 V | 210 to 486 MHz | 47.3 min | met |
| Fref 50 MHz, B 4 | tt_1v80_27c | 2.37 | 19.2 | -3.2 | 1.182 V | 146 to 233 MHz | 16.7 min | met |
| Fref 50 MHz, B 4 | ss_1v62_m40c | 2.83 | 133.6 | -4.5 | 0.813 V | 103 to 245 MHz | 16.1 min | missed: settles after 2.5 us and is 134 ppm off |
| Fref 50 MHz, B 4 | ff_1v98_125c | 2.05 | 32.3 | -79.5 | 1.600 V | 194 to 213 MHz | 15.8 min | locked in time, offset over 50 ps |
| Fref 50 MHz, B 6 | tt_1v80_27c | 2.21 | 6.3 | -10.9 | 1.182 V | 146 to 334 MHz | 19.6 min | met |
| Fref 50 MHz, B 6 | ss_1v62_m40c | 2.47 | 40.1 | 4.0 | 0.813 V | 103 to 344 MHz | 18.6 min | met |
| Fref 50 MHz, B 6 | ff_1v98_125c | 2.55 | 59.6 | -7.6 | 1.600 V | 210 to 325 MHz | 18.0 min | missed: settles 45 ns after 2.5 us |

The large-B limit cycle is gone: Fref 10 MHz with B 34 locks at every corner within 6.2 of its 12.5 us, where the loop before the legs and the upper VBP clamp cycled at tt with VBP thrown to 1.76 V (38.2 and 30.4 CPU minutes, two runs of the earlier `make zeta_b34`). At Fref 50 MHz the budget of 2.5 us is tight. At ss VBP and VCTRL still creep for microseconds after the boost is released, and the B 4 run at ff sits at -79 ps, which is for the offset over the legal region. The misses stay on the pending list (legal_region_lock).

A first run of the same settings with the upper clamp at 0.9 of the load's share (before its last change) had pll_lock at ff at -99.8 ps and 90 ppm: the clamp's follower leaked with its gate only 0.16 V above VBP at 125 C and pulled VBP 35 mV low in lock, which made the proportional path one-sided. At 0.7 of the share and with a 0.5 um follower, VBP sits within 4 mV of its value without the clamp, and pll_lock at ff gives -6.6 ps.

### REF stopped and returned without reset

`make ref_restart` runs pll_lock's start with REF held low from 2.515 to 4.515 us (both inside a low phase of REF, so no edge is cut) and 3 us more, with no reset. lock.tcl reads the record from the return of REF, so settle_us is the relock time and the ring check covers the relock.

| Corner | Folder | VCTRL when REF returns | Lowest ring rate | Relock (settle_us) | fout_error_ppm | spo_ps | CPU | Result |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | ref_restart_tt_1v80_27c | 1.372 V | 66.9 MHz | 1.61 us | -1.16 | 7.05 | 20.5 min | met |
| ss_1v62_m40c | ref_restart_ss_1v62_m40c | 1.045 V | 48.1 MHz | 1.77 us (read again with the stall floor at 40 MHz) | 3.97 | 12.19 | 17.2 min | FAIL, the ring ran under 50 MHz for four cycles just after REF returned, then relocked |

While REF is stopped the phase detector sees only feedback edges, so DN stays on and VCTRL rises until the current floor holds it, and VBP sits near VDDA. The ring keeps running there, and the loop relocks from below as it does after reset. At ss the floor holds VCTRL at about 1.05 V, where the ring runs at 48 MHz, just under the 50 MHz that lock.tcl asks for after a release, so the run is listed as a miss although the loop relocked in 1.77 us. The floor sits lower than the HOLD preset in frequency at ss, so a restart without reset starts from a slower ring than a reset does.

### Ripple on one supply at a time

The limit is that of the ripple row, 40 ps peak to peak, 20 mV peak at 5 MHz. Each run checks lock in its own window as pll_ripple does. The runs below are of the committed circuit, `make ripple_split` on 2026-12-24.

| Corner | Ripple on | Folder | period_pp_ps | fout_error_ppm | CPU | Result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | VDDA and VDDD | ripple_split_pll_ripple_tt_1v80_27c | 27.72 | 20.6 | 7.3 min | met |
| tt_1v80_27c | VDDA alone | ripple_split_ripple_vdda_tt_1v80_27c | 25.71 | 21.1 | 7.4 min | met |
| tt_1v80_27c | VDDD alone | ripple_split_ripple_vddd_tt_1v80_27c | 7.11 | 25.4 | 7.2 min | met |
| ss_1v62_m40c | VDDA and VDDD | ripple_split_pll_ripple_ss_1v62_m40c | 45.47 | 13.4 | 6.3 min | missed |
| ss_1v62_m40c | VDDA alone | ripple_split_ripple_vdda_ss_1v62_m40c | 34.71 | 13.3 | 6.6 min | met |
| ss_1v62_m40c | VDDD alone | ripple_split_ripple_vddd_ss_1v62_m40c | 14.52 | 24.1 | 6.4 min | met |

Each supply alone stays inside the limit at ss, and the two together miss it, because the ring's frequency modulation (from VDDA) and the output path's delay modulation (from VDDD) add nearly in phase: 34.7 and 14.5 ps give 45.5 together, against 49.2 in exact phase. At tt VDDA carries most of it. The first circuit gave 58.0 ps from VDDA alone at tt and 164.3 ps at ss, and the loop at 0.27 of the tail current with C2 at 1.5 pF gave 35.4 and 14.4 ps at ss. With C2 at 0.52 pF (not kept) the ss figures were 32.45 and 13.70 ps alone and 43.78 ps together.

### Ripple after a supply ramp

The limit is that of the ripple row, 40 ps peak to peak. `make ripple_ramp` derives its deck from pll_lock.sp: the supplies ramp from 0 V in 100 ns with no initial condition, RST_N is released at 0.9 us, 20 mV peak at 5 MHz goes on VDDA and VDDD from 5.9 us, and `measure/clock.tcl` reads the output from 6.1 to 6.9 us with pll_ripple's lock checks.

| Circuit | Folder | period_pp_ps | fout_error_ppm | CPU | Result |
|---|---|---|---|---|---|
| Tap on the poly divider (committed) | ripple_ramp_ss_1v62_m40c, 2026-12-25 | 49.03 | -2.11 | 33.3 min | missed, as from near lock (49.70 ps in CI) |
| Tap on the diode string (commit 6f476d5) | ripple_ramp_base_ss_1v62_m40c, 2026-12-25 | none | -238 | 33.9 min | not locked in the window; its CLKOUT periods spread 197 ps |

With the diode string the replica tap had not settled 5 us after release, the ring's supply rejection at ss was gone, and the output was not locked to 100 ppm in the window, so clock.tcl gave no figure. The 197 ps is read from the same record with the lock checks left out.

### Ripple below the loop's bandwidth, with C2 halved

The model's sweep puts more deviation near the loop's bandwidth when C2 is halved: 34.0 against 20.2 ps at 0.71 MHz at tt (the sweep's parameter file with C2 at 0.53 pF). Each reference cycle's correction then reaches the period in fewer output cycles. pll_ripple at ss with the ripple at 0.7143 MHz and a window of one ripple period (0.3 to 1.7 us, 210 output periods), in scratch copies of the tree with each C2, read 9.12 ps with 0.52 pF and 7.85 ps with 1.0 pF (runs lf_ss, 2026-12-24; read with the drift check opened to 1 ns, because over a 1.4 us window the slow loop's phase moves by 33 to 36 ps, and the bench would refuse it as unsettled). The transistors gain 1.3 ps there, far less than the model suggests, and both stay far inside 40 ps. C2 stayed at 1.0 pF for the lock time, not for this.

## Loop model records

These records come from the real-number loop model (`model/`, described in the model notes), not from transistors. Every figure below is labelled as a model figure for that reason. Both targets take `PARAMS=path`. The runs below used `tests/cases/model_params_tt.txt`, the block-run figures at tt_1v80_27c copied into the tests, because the model bench that writes a parameter file from CI's own block runs does not exist yet. The model leaves out the delay between the VCO and CLKOUT, ripple on VDDD, and the ring below its lowest live table point.

### Divider sweep (model)

`make divider_sweep PARAMS=... GRID=...` locks the model's grid form from reset at every legal (I, B) pair at REF 10, 25 and 50 MHz (78 settings, O = 2). The grid comes from `make vbp_grid` at the same corner (bias_gen, the ring and d2s at 13 VCTRL rows with 15 DC currents into VBP, from -1 to +1 times the row's tail current), so the model sees the VBP node's clamps and the ring's rate against VBP as the block runs give them. A setting is met when lock.tcl passes it, it settles within 125 comparison periods of reset release, its output is within 100 ppm and the ring never runs under 50 MHz over four cycles. The linear model stays the one that the model row compares.

At tt, on the circuit of the legal_lock runs (parameter stage px_tt_1v80_27c and grid vbp_grid_tt_1v80_27c of 2026-12-24, 18.1 CPU minutes for the grid), 76 of the 78 settings are met. The two misses are B 4 and B 5 at REF 50 MHz with I 1, the same corner of the region that misses on transistors at ss and ff (above). The ss and ff sweeps were run only on the circuit before the legs and the upper clamp, where tt met 50, ss 68 and ff 77 of the 78 and most tt misses were the large-B limit cycle. They were not run again on the committed circuit.

| Fref (MHz) | I | B | Comparison (MHz) | VCO (MHz) | prop_leg | Settle (us) | Settle (periods) | Lowest VCO (MHz) | Result |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 1 | 20 | 10.000 | 200.0 | 3 | 8.405 | 84.1 | 128.6 | met |
| 10 | 1 | 21 | 10.000 | 210.0 | 3 | 5.205 | 52.1 | 137.4 | met |
| 10 | 1 | 22 | 10.000 | 220.0 | 3 | 5.305 | 53.1 | 142.8 | met |
| 10 | 1 | 23 | 10.000 | 230.0 | 3 | 4.905 | 49.1 | 148.3 | met |
| 10 | 1 | 24 | 10.000 | 240.0 | 3 | 5.305 | 53.1 | 151.2 | met |
| 10 | 1 | 25 | 10.000 | 250.0 | 3 | 6.105 | 61.1 | 151.2 | met |
| 10 | 1 | 26 | 10.000 | 260.0 | 3 | 6.205 | 62.1 | 151.2 | met |
| 10 | 1 | 27 | 10.000 | 270.0 | 3 | 5.905 | 59.1 | 151.2 | met |
| 10 | 1 | 28 | 10.000 | 280.0 | 4 | 6.305 | 63.1 | 128.0 | met |
| 10 | 1 | 29 | 10.000 | 290.0 | 4 | 5.505 | 55.1 | 130.4 | met |
| 10 | 1 | 30 | 10.000 | 300.0 | 4 | 6.105 | 61.1 | 132.7 | met |
| 10 | 1 | 31 | 10.000 | 310.0 | 4 | 6.505 | 65.1 | 135.6 | met |
| 10 | 1 | 32 | 10.000 | 320.0 | 4 | 6.505 | 65.1 | 139.2 | met |
| 10 | 1 | 33 | 10.000 | 330.0 | 4 | 6.305 | 63.1 | 142.8 | met |
| 10 | 1 | 34 | 10.000 | 340.0 | 4 | 6.105 | 61.1 | 146.5 | met |
| 25 | 1 | 8 | 25.000 | 200.0 | 1 | 4.165 | 104.1 | 149.2 | met |
| 25 | 1 | 9 | 25.000 | 225.0 | 1 | 2.365 | 59.1 | 151.2 | met |
| 25 | 1 | 10 | 25.000 | 250.0 | 1 | 2.845 | 71.1 | 141.6 | met |
| 25 | 1 | 11 | 25.000 | 275.0 | 1 | 1.925 | 48.1 | 145.3 | met |
| 25 | 1 | 12 | 25.000 | 300.0 | 1 | 2.685 | 67.1 | 149.2 | met |
| 25 | 1 | 13 | 25.000 | 325.0 | 2 | 2.485 | 62.1 | 151.2 | met |
| 25 | 2 | 16 | 12.500 | 200.0 | 2 | 4.525 | 56.6 | 151.2 | met |
| 25 | 2 | 17 | 12.500 | 212.5 | 2 | 4.045 | 50.6 | 151.2 | met |
| 25 | 2 | 18 | 12.500 | 225.0 | 2 | 4.685 | 58.6 | 151.2 | met |
| 25 | 2 | 19 | 12.500 | 237.5 | 3 | 4.685 | 58.6 | 139.8 | met |
| 25 | 2 | 20 | 12.500 | 250.0 | 3 | 5.325 | 66.6 | 141.6 | met |
| 25 | 2 | 21 | 12.500 | 262.5 | 3 | 5.405 | 67.6 | 143.4 | met |
| 25 | 2 | 22 | 12.500 | 275.0 | 3 | 5.645 | 70.6 | 145.3 | met |
| 25 | 2 | 23 | 12.500 | 287.5 | 3 | 2.685 | 33.6 | 147.1 | met |
| 25 | 2 | 24 | 12.500 | 300.0 | 3 | 4.205 | 52.6 | 149.0 | met |
| 25 | 2 | 25 | 12.500 | 312.5 | 3 | 4.525 | 56.6 | 151.2 | met |
| 25 | 2 | 26 | 12.500 | 325.0 | 3 | 4.365 | 54.6 | 151.2 | met |
| 25 | 2 | 27 | 12.500 | 337.5 | 3 | 4.365 | 54.6 | 151.2 | met |
| 50 | 1 | 4 | 50.000 | 200.0 | 0 |  |  | 146.9 | lock.tcl: phase still moving over the last 10 reference cycles, not locked |
| 50 | 1 | 5 | 50.000 | 250.0 | 0 | 2.325 | 116.3 | 151.2 | Fout off by 177.81 ppm |
| 50 | 1 | 6 | 50.000 | 300.0 | 0 | 1.605 | 80.3 | 151.2 | met |
| 50 | 2 | 8 | 25.000 | 200.0 | 1 | 4.145 | 103.6 | 147.3 | met |
| 50 | 2 | 9 | 25.000 | 225.0 | 1 | 2.865 | 71.6 | 149.7 | met |
| 50 | 2 | 10 | 25.000 | 250.0 | 1 | 3.185 | 79.6 | 151.2 | met |
| 50 | 2 | 11 | 25.000 | 275.0 | 1 | 3.545 | 88.6 | 151.2 | met |
| 50 | 2 | 12 | 25.000 | 300.0 | 1 | 2.745 | 68.6 | 151.2 | met |
| 50 | 2 | 13 | 25.000 | 325.0 | 2 | 0.905 | 22.6 | 151.2 | met |
| 50 | 3 | 12 | 16.667 | 200.0 | 1 | 3.665 | 61.1 | 149.2 | met |
| 50 | 3 | 13 | 16.667 | 216.7 | 2 | 1.745 | 29.1 | 151.2 | met |
| 50 | 3 | 14 | 16.667 | 233.3 | 2 | 1.805 | 30.1 | 151.2 | met |
| 50 | 3 | 15 | 16.667 | 250.0 | 2 | 2.105 | 35.1 | 151.2 | met |
| 50 | 3 | 16 | 16.667 | 266.7 | 2 | 2.825 | 47.1 | 151.2 | met |
| 50 | 3 | 17 | 16.667 | 283.3 | 2 | 1.685 | 28.1 | 151.2 | met |
| 50 | 3 | 18 | 16.667 | 300.0 | 2 | 2.285 | 38.1 | 151.2 | met |
| 50 | 3 | 19 | 16.667 | 316.7 | 3 | 3.845 | 64.1 | 151.2 | met |
| 50 | 3 | 20 | 16.667 | 333.3 | 3 | 4.085 | 68.1 | 151.2 | met |
| 50 | 4 | 16 | 12.500 | 200.0 | 2 | 4.065 | 50.8 | 151.2 | met |
| 50 | 4 | 17 | 12.500 | 212.5 | 2 | 1.985 | 24.8 | 151.2 | met |
| 50 | 4 | 18 | 12.500 | 225.0 | 2 | 3.905 | 48.8 | 151.2 | met |
| 50 | 4 | 19 | 12.500 | 237.5 | 3 | 3.585 | 44.8 | 151.2 | met |
| 50 | 4 | 20 | 12.500 | 250.0 | 3 | 4.785 | 59.8 | 151.2 | met |
| 50 | 4 | 21 | 12.500 | 262.5 | 3 | 5.345 | 66.8 | 151.2 | met |
| 50 | 4 | 22 | 12.500 | 275.0 | 3 | 5.825 | 72.8 | 151.2 | met |
| 50 | 4 | 23 | 12.500 | 287.5 | 3 | 4.145 | 51.8 | 151.2 | met |
| 50 | 4 | 24 | 12.500 | 300.0 | 3 | 3.265 | 40.8 | 151.2 | met |
| 50 | 4 | 25 | 12.500 | 312.5 | 3 | 4.465 | 55.8 | 151.2 | met |
| 50 | 4 | 26 | 12.500 | 325.0 | 3 | 4.785 | 59.8 | 151.2 | met |
| 50 | 4 | 27 | 12.500 | 337.5 | 3 | 4.785 | 59.8 | 151.2 | met |
| 50 | 5 | 20 | 10.000 | 200.0 | 3 | 3.765 | 37.7 | 151.2 | met |
| 50 | 5 | 21 | 10.000 | 210.0 | 3 | 2.865 | 28.7 | 151.2 | met |
| 50 | 5 | 22 | 10.000 | 220.0 | 3 | 3.865 | 38.7 | 151.2 | met |
| 50 | 5 | 23 | 10.000 | 230.0 | 3 | 4.265 | 42.7 | 151.2 | met |
| 50 | 5 | 24 | 10.000 | 240.0 | 3 | 4.565 | 45.7 | 151.2 | met |
| 50 | 5 | 25 | 10.000 | 250.0 | 3 | 5.565 | 55.7 | 151.2 | met |
| 50 | 5 | 26 | 10.000 | 260.0 | 3 | 5.765 | 57.7 | 151.2 | met |
| 50 | 5 | 27 | 10.000 | 270.0 | 3 | 5.665 | 56.7 | 151.2 | met |
| 50 | 5 | 28 | 10.000 | 280.0 | 4 | 5.565 | 55.7 | 151.2 | met |
| 50 | 5 | 29 | 10.000 | 290.0 | 4 | 5.065 | 50.7 | 151.2 | met |
| 50 | 5 | 30 | 10.000 | 300.0 | 4 | 5.165 | 51.7 | 151.2 | met |
| 50 | 5 | 31 | 10.000 | 310.0 | 4 | 5.665 | 56.7 | 151.2 | met |
| 50 | 5 | 32 | 10.000 | 320.0 | 4 | 5.965 | 59.7 | 151.2 | met |
| 50 | 5 | 33 | 10.000 | 330.0 | 4 | 5.765 | 57.7 | 151.2 | met |
| 50 | 5 | 34 | 10.000 | 340.0 | 4 | 5.665 | 56.7 | 151.2 | met |

### Ripple sweep (model)

`make ripple_sweep PARAMS=...` put 20 mV peak on VDDA at 13 frequencies, 150 MHz / n for n from 300 to 6 in log steps with 5 MHz added, on 2026-12-24 (13 runs, 1.9 CPU minutes). The parameter file is that of the model bench's parameter stage at tt_1v80_27c on the committed loop and drawn core, with the ring's ripple response, `MODEL_STAGE=params MODEL_RIPPLE="0.5e6 1e6 2e6 5e6 10e6 25e6" signoff sim signoff/pitro.toml model --corner tt_1v80_27c` (run pr_tt under build/dev). There core_ripple holds the control from VDDA and puts the ripple on at each of the six frequencies, and S came out 0.10 %/% from 0.5 to 2 MHz, 0.112 at 5 MHz, 0.139 at 10 MHz and 0.240 at 25 MHz, against 0.089 static from vco_supply. Each run starts from reset with the ripple on, and `measure/clock.tcl` reads the CLKOUT period deviation from 5 us over an even number of whole ripple periods, at least 1 us. build/model/ripple_sweep.txt holds the two columns (Hz, ps). The delay between the VCO and CLKOUT is not modelled, so these figures hold the ring's frequency modulation and the loop's answer to it, and not the delay modulation of the output path. The last column is the same file with C2 at 0.53 pF, the trial that was not kept.

| Ripple (MHz) | Period deviation (ps p-p, model) | Fout error (ppm, model) | With C2 at 0.53 pF (ps p-p, model) |
|---|---|---|---|
| 0.5000 | 17.59 | 0.25 | 31.66 |
| 0.7143 | 20.20 | 0.36 | 34.01 |
| 1.0204 | 20.12 | -0.86 | 30.74 |
| 1.4563 | 19.25 | -6.34 | 26.25 |
| 2.0833 | 18.47 | 0.34 | 22.22 |
| 2.9412 | 18.04 | 0.69 | 20.42 |
| 4.1667 | 18.10 | 0.42 | 18.11 |
| 5.0000 | 18.02 | 0.50 | 18.13 |
| 6.0000 | 19.28 | 2.02 | 19.88 |
| 8.8235 | 21.23 | 2.16 | 21.69 |
| 12.5000 | 24.12 | 0.48 | 24.00 |
| 16.6667 | 27.48 | -0.75 | 27.65 |
| 25.0000 | 32.92 | 0.51 | 32.94 |

Every point gave a figure. The deviation stays near 18 to 20 ps from 0.5 to 6 MHz, with no peak near the loop's bandwidth, and then rises with the ring's own sensitivity to 32.9 ps at 25 MHz. At 5 MHz the model gives 18.0 ps, against 25.7 ps on transistors with the ripple on VDDA alone and 27.7 ps on both supplies (make ripple_split). The sweep recorded before this one, from an earlier parameter file of the redesigned loop, gave 13.4 ps at 0.5 MHz and 18.3 ps at 5 MHz, and the first loop gave 50.0 ps at 5 MHz with a peak of 54.8 ps near 4 MHz.

## CI run of 2026-12-25, 10:33

The clean-clone run of `.ci/run` with an empty HOME on the committed circuit took 36.5 minutes on 8 cores (2192 s) and exited 0: pitro SIGNOFF OPEN (23 of 24 rows met, the ripple row open at 26.10, 49.70 and 25.77 ps) and pitro_core SIGNOFF PASS, with every fault caught and 116 measurement tests passed. The spec group of `pitro.toml` took 32.6 minutes. ramp_supply, new in this run, started about 22 minutes in, after the locked rows' benches, and its three runs of about 10 minutes each ended the spec group. The run is over the 30-minute aim, as the one before it was.

## CI run of 2026-12-24, 21:21

The clean-clone run of `.ci/run` with an empty HOME on the committed circuit took 34.4 minutes on 8 cores (238.6 CPU minutes) and exited 0: pitro SIGNOFF OPEN (22 of 23 rows met, the ripple row open at 27.22, 50.25 and 27.24 ps) and pitro_core SIGNOFF PASS. For its first eight minutes a crossing run of bias_loop and a vbp_sink run of this work shared the machine, so the wall time is longer than the circuit alone needs; it is over the 30-minute aim. The run before it (20:41, 29.8 minutes) failed pitro_core's core_ripple row, which led to the last bias_gen change.

