# Phase-frequency detector

## Design

pfd holds two identical edge-triggered flops with D tied high, one clocked by FREF and one by FFB, and an AND reset. Each flop is the classic six-NAND edge-triggered circuit with clear (three cross-coupled latches), so it is fully static. That matters because the reference can run as slow as 10 MHz and a dynamic node would have to hold for 100 ns at ff 125 C. A rising FREF edge sets UP, a rising FFB edge sets DN, and once both are set the reset clears them together.

The reset path adds no delay of its own. The NAND of the two flop outputs, the NAND with HOLD and the clear driver, followed by the clear-to-Q path inside the flops, already give an overlap of about 320 ps at tt. A pump with both switches on for that long has no dead zone.

HOLD enters the reset NAND, so while it is asserted both flops are held clear and UP and DN stay low whatever FREF and FFB do.

Each output has a true and a complement copy. The true signal goes through two inverters and the complement through an always-on pass gate and one inverter, so both see about two gate delays. The complement timing is not symmetric on purpose. The pump steers UP with an nfet pair, which needs UP to rise before UPB falls and UPB to rise before UP falls, so UPB has a weak pull-down and a strong pull-up. The pfet pair on DN needs no skew. With UPB sized like DNB, pfd_cp showed a zero-charge phase of about -25 ps.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSS | supply | |
| FREF | input | Reference from a sky130_fd_sc_hd buffer, rising edges count |
| FFB | input | Divided feedback from a sky130_fd_sc_hd buffer, pulses down to 1.3 ns |
| HOLD | input | Active high, clears both flops and keeps them clear |
| UP, UPB | output | UP high while FREF leads, UPB its complement |
| DN, DNB | output | DN high while FFB leads, DNB its complement |

## Bench

pfd_cp drives FREF and FFB from pulse sources with 200 ps edges, through 50 ohm and a sky130_fd_sc_hd__buf_2 each. The reference runs at 100 MHz to keep the run short. The feedback period is 25 ps longer, so the phase error walks from -300 ps to +300 ps in 21 cycles after HOLD is released. The detector drives three pumps, as in the loop, from a stand-in VBN at 40 uA. The measured pump has OUT held at VDDA/2, and the net charge into OUT is integrated cycle by cycle. The phase is t(FFB) - t(FREF) at the detector inputs, so a positive phase means FREF leads and the charge is negative.

| Figure | Meaning |
|---|---|
| hold_clear | 1 if UP and DN stayed below 0.1 V under HOLD while both inputs toggled |
| polarity_ok | 1 if FREF leading removes charge and FFB leading adds it |
| reset_pulse_ps | UP width at zero phase, the reset overlap |
| up_dn_skew_ps | UP rise minus DN rise at zero phase |
| up_upb_skew_ps, dn_dnb_skew_ps | true rise minus complement fall at zero phase |
| charge_slope_ua | charge over phase for 90 ps < abs(phase) < 300 ps, as a current |
| charge_slope_near_ua | the same within 60 ps of zero |
| dead_zone_ratio | near slope over wide slope, 1 for a linear detector, below 1 for a dead zone |
| zero_charge_phase_ps | phase at which the net charge crosses zero, the detector and pump part of the static phase offset |

## Results

These pfd_cp figures (schematic) predate the pump's wide down switches. The figures after that change are in the last design failure below.

| Figure | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| hold_clear | 1 | 1 | 1 |
| polarity_ok | 1 | 1 | 1 |
| reset_pulse_ps | 323.6 | 445.1 | 278.0 |
| up_dn_skew_ps | -5.5 | 1.4 | -12.5 |
| up_upb_skew_ps | -53.3 | -71.4 | -47.0 |
| dn_dnb_skew_ps | 18.5 | 9.9 | 26.2 |
| charge_slope_ua | 38.9 | 40.6 | 37.8 |
| charge_slope_near_ua | 41.0 | 42.6 | 39.8 |
| dead_zone_ratio | 1.05 | 1.05 | 1.05 |
| zero_charge_phase_ps | -4.0 | -3.1 | 2.8 |
| CPU, s | 46 | 49 | 51 |

The slope near zero is about 5 % higher than the wide slope at every corner, so there is no dead zone. The reset overlap is longer than the 250 ps aimed at, most of all at ss. With 8 % of pump mismatch it adds about 26 ps of static phase offset at tt against the 20 ps in the budget.

## Design failures

- The first reset path had four long-channel inverters for delay and gave a 1.09 ns overlap at tt. The path without them already gives 320 ps, so they were removed and the clear driver was widened.
- With the same sizes on UPB and DNB, the zero-charge phase was -26 to -37 ps. The nfet steering pair broke before it made at the start of a pulse and the pfet pair at its end, and both errors add charge on the UP side. Skewing the UPB inverter fixed the nfet side.
- With three pumps on the outputs, DN rose 18 ps after UP, because the pump's pfet switches had 4.7 times the gate area of its nfet switches. Widening the DN output inverters did not help, since the first inverter then loaded the flop. The pump's nfet switches went to 2/0.35 so both pairs have the same gate area.
- At the default tolerances the charge per cycle scattered by about 0.3 fC (8 ps of phase), so the slope near zero read 20 % high at ff and the trim of the complement timing followed noise. The bench runs with reltol = 1e-4, which doubles its CPU time.
- A first version with a 2 ps time step stopped with "timestep too small" at the first feedback edge. With a 20 ps step, which also limits the largest step, it runs.
- In ngspice control code, `<` and `>` in a `let` are taken as file redirection. The bench uses `lt` and `gt`.
- The pump's down switches went from 2 to 6 um for its headroom at ss -40 C (see the pump notes). With the DN drivers unchanged, pfd_cp's zero-charge phase rose to 15.1, 27.9 and 30.3 ps at tt, ss and ff (runs w4_pfd_tt, ss, ff). Doubling Xdn2 and Xdnb (wn 2, wp 4) brought it to 3.9, 13.0 and 21.0 ps (runs w5_pfd_tt, ss, ff), and pll_lock's offset to 6.6, 10.6 and 16.1 ps in the CI run of 2026-12-23. UP now rises about 40 ps before DN at zero phase (up_dn_skew_ps -39.4, -36.2 and -44.7), which the charge balance absorbs. The results table above predates this change and the pumps' equal gate areas no longer hold.
