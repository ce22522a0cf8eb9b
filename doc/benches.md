# Benches and their cost

Every row of the specification has a bench under `benches/`, a plain ngspice deck that signoff runs at each corner of the locked limits. REF enters through 50 ohm with 200 ps edges, every block drives its next stage, and CLKOUT drives a sky130_fd_sc_hd__clkbuf_16 input and 50 fF. Figures of the whole-circuit benches come from the Tcl scripts in `measure/`, which read the waveforms that the decks write and find interpolated crossings on analog nodes. The block benches still take their figures from ngspice `meas` lines inside the decks.

| Bench | Circuit and condition | Figures | Script |
|---|---|---|---|
| pll_lock | Whole circuit from reset (released at 0.2 us), dividers cosimulated behind their kit edge cells, 4 us | fout_error_ppm, duty_pct, settle_us, spo_ps, peak_vco_mhz | measure/lock.tcl |
| pll_ripple | As pll_lock with 20 mV peak at 5 MHz on VDDA and VDDD, period read from 3.0 to 4.5 us | period_pp_ps, fout_error_ppm | measure/clock.tcl |
| pll_current | As pll_lock, with the synthesised dividers powered and reset beside the cosimulated ones once the loop has locked, current from 2.8 to 3.3 us | idd_ma | measure/clock.tcl |
| overshoot | bias_gen, both pumps with UP held on, VBP free, vco, d2s, clkbuf, gate-level logic, 50 to 350 ns | lost_edges, peak_mhz | measure/count.tcl |
| vco_range | bias_gen, vco, d2s and clkbuf over VCTRL from 0.45 V, with Kvco, kvbp and I_D at 300 MHz | fmin_mhz, fmax_mhz | deck |
| vco_supply | As vco_range at 300 MHz with VCTRL held as an offset from VDDA, VDDA stepped by 1 % | sens_pct_per_pct | deck |
| cp_match | cp with bias_gen at the VCTRL of 300 MHz found in each sample, 30 fixed-seed samples | mismatch_pct | deck |
| bias_loop | Loop gain of the bias amplifier over the VCTRL window and of the pump buffer at the VCTRL of 340, 300 and 200 MHz | phase_margin_deg | deck |
| bias_startup | Supply ramps of 100 ns and 10 us with HOLD released after, and a restart with VCTRL pulled toward VDDA | start_us, restart_us | deck |
| delay_noise | .noise on one delay cell at 300 MHz, turned into a period jitter estimate | period_jitter_rms_ps | deck |
| pfd_cp | pfd and one cp on a stand-in bias, reset pulse, skew and charge against phase | (no row) | deck |

## CPU time

Measured with `signoff sim` on this machine (8 cores, several runs at once), one ngspice thread a run, schematic netlists. The whole CI run (45 minutes of wall time, 214 CPU minutes, with overshoot not started and pll_current stopped at its 45-minute limit) is described in the README.

| Bench | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| pll_lock | 15.0 min | 18.7 min | 17.4 min |
| vco_range | 52 s | 49 s | 72 s |
| vco_supply | 44 s | 49 s | 53 s |
| delay_noise | 32 s | 33 s | 37 s |
| bias_startup | 186 s | 163 s | 177 s |
| overshoot | 16.3 min | 14.8 min | 15.8 min |
| cp_match, 30 samples | 74 s wall | | |

pll_lock, pll_ripple and pll_current cost about 4 CPU minutes a simulated microsecond. With the synthesised dividers as transistors the whole circuit cost about five CPU minutes per 100 ns, which is why pll_ripple keeps the counters in cosimulation and pll_current powers its gate-level dividers only for the last 0.9 us. The figures above are wall times of single runs taken while other runs shared the machine.
