# Benches and their cost

Every row of the specification has a bench under `benches/`, a plain ngspice deck that signoff runs at each corner of the locked limits, except pll_ripple and pll_current, which are command benches (see below). REF enters through 50 ohm with 200 ps edges, every block drives its next stage, and CLKOUT drives a sky130_fd_sc_hd__clkbuf_16 input and 50 fF. Figures of the whole-circuit benches come from the Tcl scripts in `measure/`, which read the waveforms that the decks write and find interpolated crossings on analog nodes. The block benches still take their figures from ngspice `meas` lines inside the decks. The ring (vco, with its delay cells) and bias_gen are simulated from their extracted layouts in every bench that holds them. `make crossings` runs the block benches at the corner crossings (results in the VCO notes).

| Bench | Circuit and condition | Figures | Script |
|---|---|---|---|
| pll_lock | Whole circuit from the power-up state (C1 and C2 discharged, so VCTRL and VBP start at VDDA), reset held for 0.8 us while the HOLD preset brings VCTRL to its start point, dividers cosimulated behind their kit edge cells, 4.6 us. A ring that runs slower than 50 MHz over any four cycles after release fails the bench | fout_error_ppm, duty_pct, settle_us, spo_ps, vctrl_release_v, peak_vco_mhz, vco_min_mhz | measure/lock.tcl |
| pll_ripple | Whole circuit started near lock with 20 mV peak at 5 MHz on VDDA and VDDD, dividers cosimulated, lock checked and period read from 0.2 to 1.0 us | period_pp_ps, fout_error_ppm | measure/clock.tcl |
| pll_current | Whole circuit started near lock, lock checked and current read from 0.2 to 0.6 us, plus the synthesised dividers on transistors over one reference period on the loop's own clocks | idd_ma (idd_core_ma plus idd_logic_ma) | measure/clock.tcl |
| overshoot | pll_core as built with REF idle, UP set by one edge on FREF_G and held because FFB_G stays low, VCTRL from 0.45 V, gate-level logic with B = 12 on VCOCLK, 10 to 190 ns | lost_edges, peak_mhz | measure/count.tcl |
| vco_range | bias_gen, vco, d2s and clkbuf over VCTRL from 0.45 V, with Kvco, kvbp and I_D at 300 MHz | fmin_mhz, fmax_mhz | deck |
| vco_supply | As vco_range at 300 MHz with VCTRL held as an offset from VDDA, VDDA stepped by 1 % | sens_pct_per_pct | deck |
| cp_match | cp with bias_gen at the VCTRL of 300 MHz found in each sample, 30 fixed-seed samples | mismatch_pct | deck |
| bias_loop | Loop gain of the bias amplifier over the VCTRL window and at the 300 MHz point (the loop is opened between the drawn block's REP and SENSE pins), and of the pump buffer at the VCTRL of 340, 300 and 200 MHz | phase_margin_deg, ugb_300_mhz, pm_300_deg | deck |
| bias_startup | Supply ramps of 100 ns and 10 us with HOLD released after, and a restart with VCTRL pulled toward VDDA | start_us, restart_us | deck |
| delay_noise | .noise on one delay cell at 300 MHz, turned into a period jitter estimate | period_jitter_rms_ps | deck |
| pfd_cp | pfd and one cp on a stand-in bias, reset pulse, skew and charge against phase | (no row) | deck |
| core_ripple | bias_gen, vco, d2s and clkbuf at 300 MHz with VCTRL held as an offset from VDDA and 20 mV at 5 MHz on VDDA, outside CI (`make core_ripple`) | core_period_pp_ps, core_dynamic_sens_pct_per_pct | deck |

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

Measured with `signoff sim` on this machine (8 cores, several runs at once), one ngspice thread a run, schematic netlists. The whole CI run (45 minutes of wall time, 214 CPU minutes, with overshoot not started and pll_current stopped at its 45-minute limit) is described in the README. It predates the near-lock benches and the new overshoot bench, whose times below come from single runs on 2026-12-23, each named by its folder under `build/signoff/`.

| Bench | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| pll_lock | 11.6 min (lock_tt_1v80_27c) | 18.7 min | 17.4 min |
| pll_ripple | 4.6 min (ripple_tt_1v80_27c) | 4.1 min (ripple_ss_1v62_m40c) | 4.5 min (ripple_ff_1v98_125c) |
| pll_current | 3.9 min (current_tt_1v80_27c) | | |
| overshoot | 3.9 min (over_tt_1v80_27c) | 5.4 min (over_ss_1v62_m40c) | 5.3 min (over_ff_1v98_125c) |
| vco_range | 52 s | 49 s | 72 s |
| vco_supply | 44 s | 49 s | 53 s |
| delay_noise | 32 s | 33 s | 37 s |
| bias_startup | 186 s | 163 s | 177 s |
| cp_match, 30 samples | 74 s wall | | |

The whole circuit with cosimulated counters costs about 4 CPU minutes a simulated microsecond (3.6 with 20 ps steps in pll_ripple). The block search of the near-lock benches takes about one minute. The synthesised dividers cost far more: on their own, clocked from a replayed VCO, about 3.7 s of CPU a nanosecond, and beside the whole circuit more still, even unpowered, because ngspice evaluates every device at every step. That is why they run for one reference period in pll_current and count in overshoot only. The overshoot bench at 20 ps steps costs 1.8 to 2.5 s a nanosecond. With 40 ps steps it was a quarter cheaper, but its peak read 0.5 % low with cycle-to-cycle scatter, so it keeps 20 ps.

## Recorded runs

Runs that are too long or too special for CI are make targets. Each writes a scratch configuration under `build/records/` with the project's own configuration and its extra benches, derives its decks from the CI decks by exact text edits (a deck that no longer holds the edited line stops the run), runs `signoff sim` into its own folder under `build/signoff/`, and appends one line a run to `build/records/summary.txt` with its figures, a verdict and its CPU time. A run with a missing figure is a failure. At most three runs go at once, fewer with `RECORD_CORES=N`. Every figure below is from the drawn core (vco and bias_gen) extracted and the other blocks as schematics, on 2026-12-23, on a machine shared with other runs, so wall times are longer than CPU times.

| Target | What it runs |
|---|---|
| `make startup_slow_ramp` | bias_startup with the 10 us ramp replaced by 100 us (the 100 ns ramp and the restart case stay in), at tt, ss and ff. start_slow_us is the 100 us ramp alone |
| `make ripple_split` | pll_ripple as in CI, with the ripple on VDDA alone and on VDDD alone, at tt and ss |
| `make zeta_b34` | pll_lock with Fref 10 MHz and B = 34 (Fvco 340 MHz, CLKOUT 170 MHz) to 9.6 us, at tt (ss with `tclsh benches/zeta_b34.tcl ss_1v62_m40c`) |
| `make spo_mismatch` | pll_ripple's near-lock start without ripple to 2.2 us, five fixed-seed mismatch samples at tt, static phase offset read from 1.2 to 2.2 us |

### Start-up after a 100 us supply ramp

The limit is that of the bias_startup row, 1 us from HOLD release.

| Corner | Folder | start_slow_us | start_us (both ramps) | restart_us | CPU | Result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | startup_slow_tt_1v80_27c | 0.047 | 0.047 | 0.81 | 17.5 min | met |
| ss_1v62_m40c | startup_slow_ss_1v62_m40c | 0.023 | 0.300 | none | 15.4 min | met |
| ff_1v98_125c | startup_slow_ff_1v98_125c | 0.296 | 0.296 | 0.55 | 16.0 min | met |

The slow ramp starts the ring at every corner. The restart case of the same deck (no row of its own) printed no figure at ss. There VCTRL was pulled up to 1.023 V, where the floor held it, but the clock was no longer full swing at 3.8 us. The restart search of the same run read 0 MHz at VCTRL 0.72 and 0.82 V, so at ss the floor holds VCTRL inside the range where the ring is dead. This is the case that ref_stop_restart is about, and it fails at ss.

### Static phase offset with mismatch

The limit is the specification's 50 ps. Each sample draws its own mismatch for every device (fixed seeds 1 to 5 in `signoff sim --samples`), so the pumps, the phase detector and the ring all differ from the typical circuit.

| Sample (tt_1v80_27c) | Folder | spo_ps | period_pp_ps, no ripple | fout_error_ppm | Result |
|---|---|---|---|---|---|
| 1 | spo_mismatch_tt_1v80_27c | -12.6 | 11.7 | 0.01 | met |
| 2 | spo_mismatch_tt_1v80_27c | 9.7 | 2.1 | 0.01 | met |
| 3 to 5 | spo_mismatch_tt_1v80_27c | not finished | | | stopped for time |

Only two of the five samples were run, so the row is still open. The first attempt (`spo_mismatch_1us_attempt`) read the window from 0.2 to 1.0 us as pll_ripple does, and samples 1, 2 and 4 were 1095, 541 and 2270 ppm off there. The near-lock search runs the ring alone, and with mismatch its devices draw other values than the same devices in the whole circuit, so the start misses the sample's own 300 MHz point. The first phase error was 3.2 ns in sample 1 and 17 ns in sample 4, and the loop needed about 0.7 us to settle. With the run lengthened to 2.2 us and the window from 1.2 us, both samples held their offset within 2 ps over the window. A sample costs about 15 CPU minutes (2.2 us of whole circuit and the search, 35.2 CPU minutes for the two samples and the start of two more), so five samples would take about 75 CPU minutes, close to a third of the 240 CPU minutes that CI has on 8 cores in 30 minutes. A near-lock search that draws the same mismatch as the whole circuit would let the run stay at 1 us.

### Lock at Fref 10 MHz and B = 34

The run must lock (lock.tcl with --fout 170e6 over the last 170 output cycles), and its phase error must change sign at most three times once it has first come within 100 ps of its final value (`measure/ringing.tcl`, excursions under 20 ps not counted).

| Corner | Folder | Result | CPU |
|---|---|---|---|
| tt_1v80_27c | zeta_b34_tt_1v80_27c | not locked by 9.6 us, a limit cycle | 38.2 min |
| ss_1v62_m40c | | not run, stopped for time | |

The loop did not lock at tt. After HOLD the ring came up from 80 MHz and reached 470 MHz by 2.0 us, and from there it swept in a limit cycle of about 1.2 us for the rest of the run. In each cycle VCTRL falls from 1.22 to about 0.8 V while the rate rises from 150 to about 500 MHz, then VBP is thrown up to 1.76 V (40 mV under VDDA) and held there for about 0.5 us while the rate falls back to 130 to 200 MHz, and VCTRL rises again. The feedback divider slipped five cycles against the reference (80 feedback edges against 85 reference edges after release), so lock.tcl stopped on missing feedback edges near the end and ringing.tcl was not reached. The proportional pump drives VBP to the rail each time the feedback leads, and the integrating path overshoots in turn. This resembles the limit cycle at a low reference in the review of the first whole circuit (finding L2), here without a stall, since the ring never fell below 80 MHz. The proportional path must be resized before this case can lock, and the zeta figure then read.

### Ripple on one supply at a time

The limit is that of the ripple row, 40 ps peak to peak, 20 mV peak at 5 MHz. Each run checks lock in its own window as pll_ripple does.

| Corner | Ripple on | Folder | period_pp_ps | fout_error_ppm | CPU | Result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | VDDA and VDDD | ripple_split_pll_ripple_tt_1v80_27c | 60.4 | 4.5 | 11.0 min | missed |
| tt_1v80_27c | VDDA alone | ripple_split_ripple_vdda_tt_1v80_27c | 58.0 | 7.5 | 10.8 min | missed |
| tt_1v80_27c | VDDD alone | ripple_split_ripple_vddd_tt_1v80_27c | 5.9 | 0.2 | 11.2 min | met |
| ss_1v62_m40c | VDDA and VDDD | ripple_split_pll_ripple_ss_1v62_m40c | 164.9 | -5.4 | 10.1 min | missed |
| ss_1v62_m40c | VDDA alone | ripple_split_ripple_vdda_ss_1v62_m40c | 164.3 | -0.5 | 9.7 min | missed |
| ss_1v62_m40c | VDDD alone | ripple_split_ripple_vddd_ss_1v62_m40c | 14.7 | 0.4 | 9.7 min | met |

VDDA carries almost all of the deviation, at both corners, and VDDD alone stays well inside the limit. At ss the deviation does not follow the ripple as a sine. The largest period errors come in pairs of adjacent output cycles at two points of each 0.2 us ripple period, 80 ns (two reference periods) apart, +68 ps and then -96 ps, and the periods in between stay within 40 ps of the mean. A near-lock run without ripple at tt gave 2.1 and 11.7 ps in two mismatch samples (see below). The figures match finding L3 of the review of the first whole circuit, in which VDDA alone gave 46.9 ps and VDDD alone 6.5 ps at tt.
