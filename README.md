# PITRO

PITRO is a clock-multiplying PLL hard macro in SKY130 for an industrial motor-control chip. It takes a 10 to 50 MHz reference and gives a CMOS clock at Fout = (Fref / I) x B / O, with O at least 2 so that the duty cycle is 50 %. The loop is a self-biased PLL after Maneatis ("Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques", IEEE Journal of Solid-State Circuits, 1996). The delay cells, both charge pumps and the bias generator share one bias current, so the pump currents and the effective loop resistor follow the ring's own operating point, and the loop bandwidth tracks the reference. The proportional charge pump drives the bias generator's VBP output, whose 1/gm replaces the loop resistor, and the loop capacitor is returned to VDDA so that the control voltage follows supply ripple.

The [datasheet](doc/datasheet.md) describes the macro for its users.

## Block diagram

```
REF --> refrx --> [div_ref /I] --> ICG --> buf --> FREF --+
                                                          pfd --UP,DN--+--> cp (integrating, x4 on BOOST) --> VCTRL --||-- VDDA  (loop_cap C1)
               +--> [div_fb /B] --> ICG --> buf --> FFB ---+           +--> cp (proportional) --> VBP --||-- VDDA (C2)
                    [boost] --> buf --> BOOST
               |                                                 VCTRL --> bias_gen --> VBN, VBP
            clkbuf <-- d2s <-- vco (4 delay cells) <-- VBN, VBP
               |
               +--> [div_out /O] --> flop --> outbuf --> CLKOUT
```

Square brackets mark logic. The clock gates (ICG, sky130_fd_sc_hd__dlclkp_1) and the output flop (sky130_fd_sc_hd__dfxtp_4) are kit cells clocked straight from the analog clocks, so every edge that a figure times leaves a transistor-level cell and never a simulator bridge.

## Results

Every figure below is from the last CI run of `.ci/run` on a clean clone (2026-12-25 at 10:33, signoff 1.6c, 36.5 minutes of wall time on 8 cores, over the 30-minute aim, empty HOME), on the committed circuit, except the ripple row's second ss figure, which is a recorded run (below). It ended SIGNOFF OPEN for `signoff/pitro.toml`, with 23 of 24 rows met and the ripple row open at ss alone, and SIGNOFF PASS for `signoff/pitro_core.toml`. All five planted faults were caught and 116 measurement tests passed. The ring and bias_gen are simulated from their extracted layouts, the other blocks from their schematics with estimated wire loads.

| Row | Limit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | Status |
|---|---|---|---|---|---|
| Lock time from reset release (pll_lock) | at most 5 us | 2.49 us | 2.53 us | 3.01 us | met |
| Static phase offset (pll_lock) | within 50 ps | -10.4 ps | 3.2 ps | 0.1 ps | met |
| Output frequency error and duty cycle (pll_lock) | 100 ppm, 48 to 52 % | -9.2 ppm, 50.08 % | 0.4 ppm, 50.43 % | 30.3 ppm, 50.36 % | met |
| Output period deviation, 20 mV at 5 MHz (pll_ripple, from near lock) | at most 40 ps | 26.1 ps | 49.7 ps | 25.8 ps | open at ss |
| The same from a supply ramp and reset (make ripple_ramp, outside CI) | at most 40 ps | | 49.0 ps | | open at ss |
| Supply current with the dividers (pll_current) | at most 1.5 mA | 1.03 mA | | | met |
| Divider edges lost at the VCO peak, every proportional leg on (overshoot) | 0 | 0 at 849 MHz | 0 at 539 MHz | 0 at 1147 MHz | met |
| VCO range on the extracted core (vco_range) | 200 to 340 MHz covered | 135 to 734 MHz | 111 to 386 MHz | 139 to 1034 MHz | met |
| Supply sensitivity at 300 MHz (vco_supply) | within 0.2 %/% | 0.082 | 0.004 | 0.078 | met |
| The same 5 us after a supply ramp from 0 V and the HOLD preset (ramp_supply, project row) | within 0.2 %/% | 0.090 | 0.027 | 0.084 | met |
| Core's 5 MHz sensitivity, drawn core (core_ripple, project row) | at most 0.12 %/% | 0.104 | 0.097 | 0.106 | met |
| Pump mismatch, 3 sigma of 30 samples (cp_match) | within 8 % | -3.83 to 4.02 % | | | met |
| Bias loop phase margin (bias_loop) | at least 45 deg | 76.9 | 87.7 | 76.2 | met |
| Start-up after reset release (bias_startup) | at most 1 us | 0.062 us | 0.085 us | 0.045 us | met |
| Model lock time against the transistors (model) | within 20 % | -17.72 % (2.0451 against 2.4854 us, 4.2 us records) | | | met |
| Logic bench, reset test (logic_bench, logic_reset) | 0 | 0 failures, 0 unknown | | | met |
| Stock flow, routes and slack (logic_flow) | 0 violations, slack at least 0 | 0; setup 0.199 and 0.375 ns, hold 0.304 and 0.161 ns at slow and fast | | | met |
| Period jitter estimate, stretch (delay_noise) | at most 5 ps | 3.2 ps | 2.2 ps | 5.4 ps | stretch, missed at ff |
| Ring running with 1.5 times the proportional pump's largest setting on VBP (vbp_sink, project row) | at least 50 MHz | 232 MHz | 271 MHz | 189 MHz | met |

The ripple row misses at ss after four recorded attempts on this loop. The near-lock start of pll_ripple and a start from a supply ramp and reset (`make ripple_ramp`, 49.03 ps at ss, run of 2026-12-25, locked within 2.1 ppm) give the same figure, because the replica tap now settles within about 0.5 us of the ramp. Each supply alone stays inside 40 ps at ss (34.7 ps from VDDA, 14.5 ps from VDDD, `make ripple_split` on the circuit of 2026-12-24), and the two add nearly in phase. The ring inside the whole circuit rejects 5 MHz worse than the drawn core alone (0.097 %/% at ss), because the idle pumps and C2 load VBP, and the loop lifts 5 MHz by 1.34 there. The static phase offset holds within 50 ps in five fixed-seed mismatch samples from reset at tt as well (-19.0 to 17.7 ps, `make spo_mismatch`). The [datasheet](doc/datasheet.md) has the changes from the published self-biased form and the tool limits. Runs outside CI (crossings, core ripple, ripple split, tap error, restart, mismatch offset, the model's sweeps and the loop figures at each corner) are recorded in `doc/benches.md` and the block notes, failures included.

## Design

The analog blocks are hand-written SPICE on the sky130A kit. The dividers are SystemVerilog. They are cosimulated through ngspice's d_cosim with Verilator in the whole-circuit benches (pll_lock, pll_ripple, pll_current), behind the kit cells they drive, and they run as sky130_fd_sc_hd transistors from their synthesised netlist in the overshoot bench (its VCO clock domain) and, for their current, in a short separate run of pll_current on the loop's own clocks.

The VCO (four delay cells and their ring wiring) and the bias generator are drawn in Magic by the scripts in `layout/`, checked by DRC and LVS, and every bench that holds them simulates their extracted netlist (capacitance only). The other blocks are simulated from their schematics with estimated wire loads.

The loop crosses over near a twentieth of the comparison frequency at Fref 25 MHz, B 12 (C1 of 51 pF, the integrating pump at 0.19 and the proportional pump at 0.30 of the ring's tail current, C2 of 1.0 pF), so that it lifts 5 MHz supply ripple by 1.17 at tt and 1.34 at ss instead of about 2. Each pump copies the tail current with a small device of its own, so VBN carries only the ring, the replica and the converter, and the bias amplifier, with a nulling resistor, crosses over above 100 MHz. Because the slower loop would take 4 to 5 us to lock, the logic boosts the integrating pump four times from reset release until the phase detector has seen seven clean comparison periods.

At power-up C1 is discharged, so VCTRL starts at VDDA. While RST_N is low, HOLD clears the phase detector and drives VCTRL to a preset swing at which the ring runs slowly (about 90 to 180 MHz over the corners). RST_N must be held low for at least 0.8 us after the supplies are up, which is what pll_lock does.

## Using it

The project needs the machine's EDA tools: ngspice 45 with Verilator support (`ngspice vlnggen`), Yosys, Icarus Verilog, Magic, KLayout, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Tcl, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `make plots` installs Debian's gnuplot-nox if it is missing. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lock` | Builds everything and runs the whole circuit from reset at tt_1v80_27c, printing its lock figures (about 17 minutes) |
| `make model_lock` | Runs the loop model from reset and prints lock.tcl's figures (about 2 s); `PARAMS=path` picks the parameter file |
| `make vbp_grid CORNER=...` | Block runs of the VBP node's large-signal grid for the model's grid form, written to `build/model/grid_CORNER.txt`, outside CI |
| `make divider_sweep PARAMS=... GRID=...` | The model's grid form locking from reset at every legal divider setting at REF 10, 25 and 50 MHz, table in `build/model/divider_sweep_CORNER.txt`, outside CI |
| `make ripple_sweep` | Loop model sweep over the ripple frequency, outside CI (record in `doc/benches.md`) |
| `bash .ci/run` | What CI runs: installs what is missing, builds everything, runs `signoff run` on every configuration in `signoff/`, prints the open items, then the logic and measurement tests |
| `make all` | Builds the cosimulation library, the gate-level netlist and the layout of the drawn core |
| `make layout_png` | Draws the pictures of the drawn blocks in `doc/` |
| `make plots PLOT_RUN=build/signoff/pitro` | Draws the datasheet's curves from a whole sign-off run and the model's ripple sweep |
| `make logic_bench`, `make logic_reset`, `make flow` | The bench around the model, the Icarus reset test and the stock OpenROAD flow on the logic |
| `make legal_lock`, `make ref_restart` | Whole-circuit records outside CI: lock from reset at Fref 10 MHz with B 34 and at Fref 50 MHz with B 4 and 6 at every corner, and REF stopped and returned without reset |
| `make spo_mismatch`, `make bias_restart` | Records outside CI: the static phase offset of five mismatch samples from reset, and the ring with VCTRL pulled toward VDDA |
| `make crossings` | Runs the block benches at the corner crossings, outside CI |
| `make core_ripple` | Runs the core under 5 MHz ripple on VDDA with the control held (also a bench of `signoff/pitro_core.toml`) |
| `make tap_ac` | The replica tap's error under supply ripple at 10 Hz, 100 kHz and 5 MHz, outside CI |
| `make ripple_ramp` | pll_ripple's 5 MHz ripple on the whole circuit started from a supply ramp and reset rather than near lock, at ss, outside CI |
| `signoff sim signoff/pitro.toml BENCH --corner tt_1v80_27c` | One bench at one corner while designing |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file: pfd, cp, bias_gen, delay_cell, vco, d2s, loop_cap, and pll_core above them |
| `layout/` | Magic scripts that draw the VCO (delay cell and ring) and the bias generator |
| `rtl/` | Divider logic, its cosimulation wrapper and the synthesis script |
| `model/` | Real-number loop model around the divider logic, its lock testbench, and the scripts that run it and its sweeps |
| `benches/` | One ngspice deck a bench, with shared fragments in `benches/lib/` |
| `measure/` | Tcl measurement scripts that turn the benches' waveforms into figures |
| `tests/` | Measurement tests on synthetic waveforms (`tests/cases/`, generated by `tests/make_cases.tcl`), the logic testbenches and the planted faults (`tests/faults/`) |
| `flow/` | The stock OpenROAD flow script for the logic, its constraints and clock figures |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and pictures of the drawn blocks |
| `notes/` | Design notes a block, with the failures met on the way |
