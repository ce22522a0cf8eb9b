Design review
=============

The plan was reviewed twice before design work by reviewers who had only the
requirements and the plan, and who reported faults only with a failing case.
The first whole circuit was reviewed again after it landed, from its
netlists, benches and the waveforms of its CI run. The table keeps each case,
its severity, what was changed and the bench, test or make target that now
covers it. Cases R1 to R9 come from the first review of the plan, S1 to S5
from the second, L1 to L7 from the review of the first whole circuit, and
M1 to M8 from the review of the landing that added the model, the logic
benches and the flow, W1 to W7 from the review of the built specification,
V1 to V5 from the review of the revised loop plan, N1 to N5 from the
review of the landing that redesigned the loop and the bias generator and
from the runs that followed it, and P1 from a review of the bias generator
after a supply ramp.
Cases still marked open are listed in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The VCO peak was unbounded. A fixed VCTRL floor allows near 1 GHz at
       ff 125 C, the proportional pump adds a factor of 1.5 while UP is on,
       and a loadable 6-bit counter closes only near 350 to 410 MHz at the
       slow corner.
     - serious
     - bias_gen bounds the peak with a tail-current ceiling and a clamp on
       VBP below VCTRL. div_fb has a full-rate divide-by-2/3 prescaler ahead
       of a half-rate counter, and its terminal count leaves through one
       clock-gate cell.
     - overshoot bench (UP held on through both pumps, VBP free, gate-level
       div_fb), printing lost_edges and peak_mhz at every corner
   * - R2
     - The ripple budget left out the CMOS output path, whose 1.4 ns moves
       2.3 to 3.1 % per 1 % of supply at ss -40 C, and the planned bench ran
       div_out behind fixed bridge delays.
     - serious
     - The budget carries the output path in quadrature with the VCO term.
       The last flop is a kit cell clocked straight from the clock buffer
       and drives a clkbuf_8.
     - pll_ripple, whose last output flop and clock gates are kit cells
       simulated as transistors. The counters behind them are cosimulated,
       and make ripple_split records ripple on VDDA alone (58.0 ps at tt,
       164.3 at ss) and on VDDD alone (5.9 and 14.7 ps)
   * - R3
     - adc_bridge queues its event at the time point after the crossing, so
       edges that pass a bridge carry up to one time step of error.
     - serious
     - Every edge that a figure times (FREF, FFB, CLKOUT) leaves a kit cell
       clocked by an analog node. The cosimulated logic only drives the
       enables and the flop's data input.
     - pll_lock, pll_ripple and pll_current read analog nodes with
       interpolated crossings (measure/lock.tcl, measure/clock.tcl)
   * - R4
     - Near-lock benches would relock after reset and pll_current could
       average a quarter of the locked current and pass.
     - serious
     - pll_ripple and pll_current lock from reset as pll_lock does, because
       the planned search start cost several CPU minutes per step with the
       gate-level logic, and they print only when their window is within
       100 ppm and the phase shows no drift.
     - measure/clock.tcl refuses unlocked and drifting records (tests
       period_unlocked, period_drifting)
   * - R5
     - lost_edges is 0 on a dead divider, pll_ripple had no lock check and
       vco_range could read a stopped ring as a low fmin.
     - serious
     - Each figure has a liveness check in its own script.
     - measurement tests lock_dead_feedback, count_flat_ring,
       period_flat_output and period_unlocked; vco_range counts only points
       whose ring and clock run at one rate with full-swing edges and prints
       nothing on a gap
   * - R6
     - Pump mismatch used a 5 mV um matching constant and a worst-over-window
       statistic whose 3 sigma is near 10 % when the budget closes at 8 %.
     - serious
     - Mirrors sized from the kit's per-device constants with cascodes.
       cp_match prints one signed figure a sample at the control voltage of
       300 MHz.
     - cp_match, 30 fixed-seed samples, 3 sigma about the mean
   * - R7
     - The square-law Kvco (270 MHz/V) and the headroom estimates (700 to
       930 MHz/V) disagree by a factor of three.
     - serious
     - C1 and the proportional pump are sized from measured gains.
     - vco_range prints kvco_mhz_per_v, kvbp_mhz_per_v and id_ua at 300 MHz
   * - R8
     - The bias amplifier, the pump buffers and the converter had no
       operating point at one end of the 0.45 to 1.6 V window, and the tail
       had about 0.3 V at ss -40 C.
     - serious
     - Complementary amplifier inputs, a rail-to-rail converter output, and
       an lvt input pair over the tail.
     - bias_loop at every corner over the window, vco_range
   * - R9
     - A 100 us start-up ramp would be the longest run of the suite.
     - moderate
     - CI ramps in 100 ns and 10 us and stops a fixed number of cycles after
       reset release. The 100 us ramp is a make target.
     - bias_startup; make startup_slow_ramp (100 us ramp), recorded on
       2026-12-23: start 0.047, 0.023 and 0.296 us at tt, ss and ff
   * - S1
     - Locked loop, REF stops: DN stays on, the integrating pump drives
       VCTRL toward VDDA and every self-biased current falls toward zero.
       When REF returns, the pump current may be below the leakage, and
       HOLD acts only on reset.
     - serious
     - The current floor in bias_gen stays armed after reset. Whenever the
       tails fall below about 8 uA, it sinks VCTRL until they carry the
       floor current again, so the ring never stops.
     - make bias_restart (VCTRL pulled toward VDDA by a 10 uA source,
       prints restart_us; it misses at ss) and make ref_restart, the whole
       circuit with REF stopped and returned (pending: ref_stop_restart).
   * - S2
     - The proportional pump moves only VBP, and the ring's gain from VBP
       is a quarter to a third of its gain from VCTRL, so zeta falls far
       below the square-law estimate, most at B = 34.
     - serious
     - vco_range prints kvbp_mhz_per_v beside kvco_mhz_per_v. The VBP
       buffer is a quarter-scale replica (about 19 kohm at tt) so that one
       proportional pump gives zeta near 0.75 at B = 12 with C1 of 29 pF.
       A clamp holds VBP within an lvt threshold of VCTRL during
       acquisition. Zeta at B = 34 is near 0.45 by the same relations.
     - vco_range; pll_lock. The proportional pump now follows B through
       its legs (V2), and make model_loop prints zeta over the legal
       region; make legal_lock locks at Fref 10 MHz, B = 34 on
       transistors.
   * - S3
     - Only the VCO core rows were to run on the extracted core, so a
       layout that raises the supply sensitivity from 0.1 to 0.19 %/%
       would pass vco_supply and still break the ripple row.
     - serious
     - Once the core is drawn, every bench that contains vco or bias_gen
       (pll_lock, pll_ripple, pll_current, overshoot, bias_loop,
       bias_startup) runs on its extracted netlist.
     - signoff/pitro.toml lists vco and bias_gen with their layouts, so
       every bench that holds them simulates the extraction, bias_loop
       included (the drawn block has REP and SENSE pins)
   * - S4
     - In the cosimulated whole circuit, div_out's last flop was a
       Verilator model behind bridges, with equal rise and fall delays, so
       the duty row could pass with a real flop 140 ps off.
     - moderate
     - The last flop is a sky130_fd_sc_hd__dfxtp_4 simulated as
       transistors, clocked from clkbuf. d_cosim only drives its data
       input.
     - pll_lock duty_pct from CLKOUT after outbuf
   * - S5
     - pll_lock runs nominal devices, so the pump mismatch that the static
       phase offset budget counts (20 of 50 ps) is never simulated with
       the leakage and path terms.
     - moderate
     - make spo_mismatch: pll_lock from reset with five fixed-seed
       mismatch samples, printing spo_ps once locked.
     - All five samples at tt are within 50 ps (-19.0 to 17.7 ps) and
       settle within 3.17 us. At about 18 CPU minutes a sample it stays a
       recorded run outside CI.
   * - L1
     - Reset did not preset the loop. HOLD's 5 uA pull-up moved the 29 pF of
       C1 by about 0.17 V a microsecond, so pll_lock started wherever the
       operating point had left VCTRL (1.39, 1.02 and 0 V at tt, ss and ff),
       and at ff the ring sat at its 1.2 GHz ceiling through reset.
     - serious
     - Under HOLD a comparator drives VCTRL with a current-limited push-pull
       (20 times the reference each way) to the swing at which a load-type
       lvt pfet carries about 0.4 uA a square, so the ring runs slowly
       (roughly 60 to 220 MHz over the corners). pll_lock starts from the
       power-up state, both loop capacitors discharged, holds reset for
       0.8 us and prints VCTRL at release.
     - pll_lock (vctrl_release_v, from .ic of VCTRL and VBP at VDDA). The
       preset runs of the bias generator alone are in the bias generator
       notes.
   * - L2
     - The ring stopped during acquisition. The proportional pump pulled VBP
       far below VCTRL and the VCTRL-referenced clamp was too weak at low
       tail current, so the ring stalled for 0.5 us at tt and three times
       at ss.
     - serious
     - The clamp compares a copy of the delay cell's load, with its gate on
       VBP, against one tail current. Past twice the load's share a native
       follower holds VBP, and in lock the follower is off, so no current
       reaches VBP or VCTRL. The preset point runs the ring at every
       corner, so the ring also runs at release.
     - pll_lock prints vco_min_mhz, and measure/lock.tcl refuses a record in
       which the VCO runs below 50 MHz over any four cycles after release
       (tests lock_stalled, lock_late_ring, lock_ring_stops)
   * - L3
     - Supply ripple at 5 MHz was rejected about 3.5 times worse than the
       static sensitivity said. The bias amplifier ran from a fixed 10 uA
       and its loop crossed over at 5.6 to 10 MHz.
     - serious
     - Each amplifier half has a second tail that copies part of the ring's
       tail current, as in the published self-biased form, and the
       compensation is 2.5 pF. The crossover at the 300 MHz point is now 18
       to 31 MHz on the extracted core, with 48 to 55 degrees. C2 went from
       0.5 to 1.9 pF to spread the proportional pump's reference-rate
       kicks.
     - bias_loop (ugb_300_mhz, pm_300_deg, phase_margin_deg); make
       core_ripple, 20 mV at 5 MHz on VDDA alone with the control held from
       VDDA, before and after (bias generator notes); make ripple_split.
       The ripple row itself is still missed and on the pending list.
   * - L4
     - The static supply sensitivity at ss was 0.32 %/%, because the 300 MHz
       point sat near the tail-current ceiling.
     - serious
     - The ceiling went from 25 to 50 times the reference. Most of the rest
       came from the ring's tails, which are close to triode at their
       crossing at ss -40 C while the replica's tail was not. The replica
       pair's gate now sits three eighths of the way from VDDA down to VBP,
       so the replica's tail sees a similar Vds and the loop corrects it.
     - vco_supply at every corner on the extracted core; the planted fault
       replica_gate_vdda puts the gate back on VDDA and must fail this row
   * - L5
     - The overshoot bench drove VBP with two proportional pumps where
       pll_core has one.
     - moderate
     - overshoot instantiates pll_core itself, with UP held through its own
       phase detector, VCTRL from 0.45 V and VBP free.
     - overshoot (lost_edges, peak_mhz)
   * - L6
     - At ff, 1.98 V, -40 C the ring was dead from about 1.53 to 1.57 V of
       VCTRL, where the floor held it, so vco_range printed nothing.
     - moderate
     - The preset no longer rests on the floor, and the crossing is kept as
       a recorded run.
     - make crossings (benches/crossings.tcl), results in the VCO notes
   * - L7
     - pll_ripple and pll_current locked from reset, so their windows opened
       before lock and pll_current did not finish in 45 minutes.
     - serious
     - Both start near lock from a block-level search for the 300 MHz
       control voltage in the same run, with the dividers released so that
       the first feedback edge meets a reference edge. They check lock in
       their own window. pll_current adds the synthesised dividers from a
       short run on the loop's own clocks.
     - pll_ripple, pll_current (benches/near_lock.tcl); a run with HOLD
       forced high printed no figure
   * - M1
     - The HOLD preset is a bang-bang loop. Its comparator node swung in
       about 25 ns against the Miller load of a 1 um inverter, so the drawn
       bias generator hunted by 0.31 V peak-to-peak at tt (preset run of
       the model bench, build/signoff/m_params), and at ss the ring fell
       under 50 MHz just after release.
     - serious
     - Twice the comparator current (eight squares against a 0.84 um sink)
       and an inverter of minimum length. The schematic hunt fell to about
       20 mV and the drawn block's to about 0.1 V, and pll_lock locks at
       every corner (runs w5_lock_tt, ss, ff). The remaining cycle is
       open.
     - pll_lock (function, lock_time at every corner); the model bench's
       preset run prints preset_drift_v
   * - M2
     - Once the loop locked at ss, pll_lock gave a static phase offset of
       -62.6 ps (run w3_lock_ss). The 2 um down switch needed a Vsg of
       1.3 V at 110 uA and left the pump's source mirror in triode, 6.9 %
       weaker than the sink.
     - serious
     - Down switches at 6 um and the pfd's DN drivers doubled. The
       mismatch at ss is -0.8 % (w4_cp_ss) and the offset 10.6 ps
       (w5_lock_ss).
     - pll_lock (static_phase_offset at every corner), cp_match
   * - M3
     - The output divider's count path misses the slow Liberty corner at
       the VCO peak by 0.31 ns (0.87 ns clock-to-Q and three gates against
       1.71 ns).
     - moderate
     - None in the RTL. div_out has to count right only in lock, where the
       VCO runs at 340 MHz at most, and a miss during acquisition only
       disturbs clkout_q until the count reaches zero, so its paths are held
       to the lock period in the constraints. div_fb is timed at the full
       peak.
     - logic_flow (setup_slack_slow_ns); logic_bench (clkout ratio after
       every relock)
   * - M4
     - Synthesis used set flops (dfstp_1, dfbbp_1) for counter bits that
       reset to 1. Their clock-to-Q at the slow corner is 1.06 to 1.23 ns.
     - minor
     - Set flops are on the flow's don't-use list, so those bits are stored
       inverted in dfrtp cells.
     - logic_flow
   * - M5
     - The model's VBP node was chosen against a transistor lock time
       (1.89 us at tt) that the hunting preset had stretched. Once the
       preset was fixed the transistors settled in 1.0 us, and the
       replica-buffer form of the model was 28 % slow at tt and 25 % at ff.
     - serious
     - The model's default is the linear VBP node of the loop equations,
       -8 % at tt and +3 % at ff (runs m_params2, m_params_ff, w5_lock_*).
       The other forms and their figures are kept in the model notes.
     - model (lock_time_error_pct)
   * - M6
     - At ss the vco_range table has no live point between 0.80 V
       (111 MHz) and 0.90 V (dead), and the preset sits at 0.81 V, so the
       model's ring stops after release where the transistor ring runs at
       87 MHz. The same happens in 3 of 16 release phases at tt and in two
       divider sweep runs.
     - moderate
     - None yet. The row asks only for tt. A finer table near the top of
       the live range is the fix.
     - make model_phases, make divider_sweep (listed misses)
   * - M7
     - At large B the loop falls into a limit cycle on transistors (Fref
       10 MHz, B = 34, run zeta_b34_tt_1v80_27c, VBP thrown to 1.76 V every
       2.4 us). A model with the ring rate and the VBP current from a
       large-signal grid of block runs shows the same cycle and puts 10 of
       20 legal divider settings (B of 19 and above at low reference rates)
       into it. The linear model locks them all.
     - serious
     - Proportional legs from B (V2), the upper VBP clamp (W4) and a
       damped boost. The grid model is in the product (make vbp_grid,
       make divider_sweep).
     - make legal_lock; make divider_sweep; logic_bench lock cases at
       Fref 10 MHz, B 34 and Fref 50 MHz, B 4
   * - M8
     - The CI run took 45.5 minutes on 8 cores. The model bench, with its
       own whole-circuit lock at tt, started only as the three pll_lock
       runs ended, and the spec group took 40.3 minutes.
     - moderate
     - None yet. One lock record a corner for both the lock rows and the
       model comparison would remove about 15 minutes.
     - the CI run's own wall time (listed in the pending list)
   * - W1
     - The built loop crossed over at 0.13 of the reference with the C2
       pole at 1.4 times the crossover, about 15 degrees of margin with the
       sampling delay, and amplified the ring's 5 MHz modulation 1.6 to 2.1
       times.
     - serious
     - C1 of 51 pF, the integrating pump at 0.19 of the tail current, the
       proportional pump at 0.30, C2 of 1.0 pF. make model_loop gives an
       error transfer of 1.17, 1.34 and 1.18 at 5 MHz and 53.5, 58.3 and
       60.3 degrees at tt, ss and ff (Fref 25 MHz, B 12, runs px_CORNER).
       ss misses the 1.3 target by 0.04 (N4).
     - make model_loop on the model bench's parameter files; the bench
       notes tabulate it
   * - W2
     - The replica tap was a string of long diodes with nothing to hold its
       ratio above a few kilohertz, so MID was off its intended point by 6.7
       % of the ripple from 100 kHz to 5 MHz.
     - moderate
     - Capacitors in the tap's ratio from MID to VDDA and to VBP. tap_ac
       gives 0.14 % at 5 MHz at every corner, against 5.5 to 7.1 % before.
     - benches/tap_ac.sp (record), core_ripple row, planted fault
       tap_caps_left_out
   * - W3
     - Both pumps mirrored VBN with 301 um2 of gate, 89 % of its load, which
       held the bias loop's crossover at 17 to 31 MHz.
     - serious
     - Each pump copies the tail current with a 1.5/0.5 device and a switched
       boost leg (5.75 um2 for both pumps) and runs from its own local bias.
       With a nulling resistor the bias loop crosses over near 130 MHz at the
       300 MHz point.
     - bias_loop (ugb_300_mhz and the worst margin over the window)
   * - W4
     - The proportional pump can throw VBP to the rail at large B, which
       stops the ring.
     - serious
     - An upper clamp in bias_gen: a load copy on VBP against 0.35 of a
       tail drives a pfet follower in its own well, which sinks VBP once a
       load would carry less than 0.7 of its share. It is off in lock. The
       ring's rate against VBP has a minimum only 25 to 140 mV above the
       quiescent point, so the clamp holds VBP near it rather than merely
       below VDDA (bias generator notes). vbp_sink holds 1.5 times the
       pump's largest setting on VBP at the 200 and 340 MHz ends of the
       window: the ring
       keeps running (225, 260 and 189 MHz at tt, ss and ff, VBP 0.58, 0.75
       and 0.29 V below VDDA; runs vsk_* under build/dev).
     - vbp_sink rows vbp_sink_headroom and vbp_sink_ring_running; make
       legal_lock
   * - W5
     - The drawn bias generator was 149.8 x 138.8 um, mostly wiring, with
       about 116 fF on VBN and 179 fF on the amplifier output.
     - moderate
     - Redrawn with local spines, interleaved input pairs and the replica
       beside the VBN diodes: 75.7 x 106.9 um (8,093 um2), about 25 fF on VBN
       and 22 fF on A.
     - pitro_core DRC and LVS, notes on the layout
   * - W6
     - CI took 45.5 minutes because the model bench's own whole-circuit lock
       started after the three pll_lock runs.
     - moderate
     - The locked limits file lists the model row first, so the model
       bench starts beside pll_lock. Its own lock record and the model stop
       at 4.2 us, overshoot runs only the VCO clock domain of the logic,
       the restart case left bias_startup for a make target, and cp_match's
       search is shorter. The clean-clone CI run of 2026-12-24 took 28.5
       minutes on 8 cores.
     - the CI run's wall time; CPU table in the bench notes
   * - W7
     - The HOLD preset is bang-bang and hunts, so the state at release
       depends on its phase.
     - moderate
     - The comparator is gone. Under HOLD a long nfet sinks about 110 uA
       into a diode of the load's device type behind a source switch, so
       C1 settles on the diode's 1/gm with nothing to hunt: 1.1756, 0.8095
       and 1.5914 V at tt, ss and ff, under 4 uV peak-to-peak from 0.9 to
       1.2 us (preset_dev runs). pll_lock prints VCTRL at release (1.1817,
       0.8134 and 1.5999 V). Boost also doubles the proportional pump, so
       the boosted loop is damped, and the model's lock time over 16
       release phases spreads by 7.7 % at tt (2.040 to 2.198 us).
     - pll_lock vctrl_release_v; make model_phases
   * - V1
     - A loop at a twentieth of the reference leaves a pump near 10 uA, so 10
       nA of leakage into VCTRL alone would give 40 ps of offset at ff.
     - serious
     - C1 at 51 pF. vctrl_leak, a DC run of the core at the 300 MHz point
       with HOLD off, gives 0.17 nA at ff 1.98 V 125 C on the drawn block,
       which is 0.9 ps of offset at 25 MHz and 2.3 ps at 10 MHz.
     - vctrl_leak (bench without a row), pll_lock spo_ps
   * - V2
     - No fixed choice of gains holds zeta between 0.7 and 2 from B 4 to 34.
     - serious
     - The proportional pump has legs switched by prop_leg from the
       divider logic, 3 to 7 quarters of its B = 12 current, the first
       step at or above sqrt(B / 12). make model_loop on the committed
       circuit's block runs gives zeta 0.70 to 0.92 at tt, 1.03 to 1.39 at ss and 0.86 to
       1.12 at ff over every legal setting (runs px_* under build/dev),
       and a phase margin of at least 51.9, 52.0 and 59.0 degrees.
     - make model_loop; pll_logic_tb and logic_bench check prop_leg at
       every B code
   * - V3
     - The slower loop would take 3.9 to 4.9 us to lock, leaving the 5 us row
       no reserve.
     - serious
     - An acquisition boost: the logic multiplies the integrating pump four
       times from HOLD release until seven clean comparison periods. pll_lock
       settled in 2.53, 2.49 and 2.89 us at tt, ss and ff (runs lk_CORNER
       under build/dev, before the down switches went back to 2 um).
     - pll_lock settle_us, logic_bench boost checks, the model's boost
   * - V4
     - The VBP sink can't come from scaling the buffer.
     - serious
     - The sink is the upper clamp of W4, which carries no current in lock
       (VBP within 4 mV of its value without the clamp at ff 125 C).
     - vbp_sink; make legal_lock
   * - V5
     - CI at 30 minutes has no room for longer lock records and a second lock
       bench.
     - moderate
     - Lock at the ends of the legal region stays a recorded target outside
       CI, the records end at 5 us (4.2 us in the model bench), and the
       model bench runs beside pll_lock. CI took 28.5 minutes, with
       pll_lock at 18 CPU minutes setting the end.
     - the CI run's wall time
   * - N1
     - At ff the first whole-circuit lock of the new loop had a static phase
       offset of 133 ps (run lk_ff_1v98_125c). The 6 um down switches,
       widened for a 110 uA pump at ss, carry so much channel charge at the
       top of the window that it is worth 150 ps on the 7 uA pump (pfd_cp
       with OUT at 1.47 V and 35.6 uA of bias).
     - serious
     - Down switches back to 2 um, the same as the up switches. pfd_cp's
       zero-charge phase is -3.6 ps at ff with OUT at 1.47 V.
     - pll_lock spo_ps at ff, pfd_cp zero_charge_phase_ps
   * - N2
     - The replica tap at two fifths was set on the schematic ring. On the
       drawn ring, which needs VCTRL 80 mV lower at ss, the core's
       sensitivity at ss was -0.34 %/% static and 0.39 %/% at 5 MHz.
     - serious
     - Tap at five fourteenths, chosen on the drawn ring.
     - vco_supply and core_ripple at ss
   * - N3
     - At ss the whole circuit's ring rejects 5 MHz ripple worse than the
       core bench shows (about 0.12 against 0.078 %/%), because the idle
       pumps' capacitance on VBP and C2 to VDDA move VBP away from the
       buffer's own response to VDDA.
     - serious
     - None yet; see the ripple row's pending reason.
     - core_ripple with the pumps and loop_cap (build/dev/rip2), pll_ripple
       at ss
   * - N4
     - kvbp over Kvco is 0.27 at tt, 0.43 at ss and 0.34 at ff, so with fixed
       pump ratios zeta at Fref 25 MHz, B 12 is 0.74, 1.11 and 1.02 (runs
       px_*), and the ss loop lifts 5 MHz by 1.34, over the 1.3 target. A
       smaller proportional pump that met it at ss left tt at zeta 0.66,
       where the model no longer agreed with the transistors within 20 %.
     - moderate
     - None that holds the rest. C2 halved to 0.52 pF met it (1.298) and
       gained 1.7 ps on the ss ripple row, but two of five mismatch samples
       then had not settled within 5 us, so C2 stays at 1.0 pF (N5). Open.
     - make model_loop on each corner's parameter file (pending:
       loop_error_transfer_ss)
   * - N5
     - The boost is released after seven clean comparison periods, however
       large the phase error still is. With C2 at 0.52 pF two mismatch
       samples at tt were released with 10 to 11 ns left and had not
       settled by 5 us; with 1.0 pF the worst of the same five settles in
       3.17 us, and the nominal corners in 2.45 to 2.85 us.
     - moderate
     - C2 kept at 1.0 pF. A release that also waits for a small phase error
       belongs to the work on lock over the divider range. Open.
     - make spo_mismatch (settle_us of each sample), pll_lock settle_us
   * - P1
     - After a supply ramp from 0 V the diode string could not set the
       replica tap at ss -40 C, so 5 us later the ring moved -1.43 %/% per
       1 % supply step there, although every bench from an operating point
       passed.
     - serious
     - The tap is a 1 Mohm poly divider on a copy of the VBP buffer, set
       within about 0.5 us of the ramp at every corner.
     - ramp_supply at every corner (row ramp_supply_sensitivity)
