# PITRO

PITRO is a clock-multiplying PLL hard macro in SKY130 for an industrial motor-control chip. It takes a 10 to 50 MHz reference and gives a CMOS clock at Fout = (Fref / I) x B / O, with O at least 2 so that the duty cycle is 50 %. The loop is a self-biased PLL after Maneatis ("Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques", IEEE Journal of Solid-State Circuits, 1996). The delay cells, both charge pumps and the bias generator share one bias current, so the pump currents and the effective loop resistor follow the ring's own operating point, and the loop bandwidth tracks the reference. The proportional charge pump drives the bias generator's VBP output, whose 1/gm replaces the loop resistor, and the loop capacitor is returned to VDDA so that the control voltage follows supply ripple.

The analog blocks are hand-written SPICE on the sky130A kit. The dividers are SystemVerilog. They are cosimulated through ngspice's d_cosim with Verilator in the whole-circuit benches (pll_lock, pll_ripple, pll_current), behind the kit cells they drive, and they run as sky130_fd_sc_hd transistors from their synthesised netlist in the overshoot bench and, for their current, in a short separate run of pll_current on the loop's own clocks.

The VCO (four delay cells and their ring wiring) and the bias generator are drawn in Magic by the scripts in `layout/`, checked by DRC and LVS, and every bench that holds them simulates their extracted netlist (capacitance only). The other blocks are simulated from their schematics with estimated wire loads.

At power-up C1 is discharged, so VCTRL starts at VDDA. While RST_N is low, HOLD clears the phase detector and drives VCTRL to a preset swing at which the ring runs slowly (about 60 to 220 MHz over the corners). RST_N must be held low for at least 0.8 us after the supplies are up, which is what pll_lock does.

## Block diagram

```
REF --> refrx --> [div_ref /I] --> ICG --> buf --> FREF --+
                                                          pfd --UP,DN--+--> cp (integrating) --> VCTRL --||-- VDDA  (loop_cap C1)
               +--> [div_fb /B] --> ICG --> buf --> FFB ---+           +--> cp (proportional) --> VBP --||-- VDDA (C2)
               |                                                 VCTRL --> bias_gen --> VBN, VBP
            clkbuf <-- d2s <-- vco (4 delay cells) <-- VBN, VBP
               |
               +--> [div_out /O] --> flop --> outbuf --> CLKOUT
```

Square brackets mark logic. The clock gates (ICG, sky130_fd_sc_hd__dlclkp_1) and the output flop (sky130_fd_sc_hd__dfxtp_4) are kit cells clocked straight from the analog clocks, so every edge that a figure times leaves a transistor-level cell and never a simulator bridge.

## Results

The figures below come from the CI run of `.ci/run` on a clean clone on 2026-12-23 (signoff 1.6c), which ended SIGNOFF OPEN for `signoff/pitro.toml` and SIGNOFF PASS for `signoff/pitro_core.toml` and took 27.6 minutes of wall time and 191 CPU minutes on 8 cores. The ring (vco) and bias_gen are simulated from their extracted layouts, the other blocks from their schematics with estimated wire loads (signoff's table calls every figure of this configuration "schematic"). The loop model was not part of that run. Its lock time at tt is 1.29 us against 1.89 us on transistors, so the agreement row is not met (see the loop model notes). Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | Status |
|---|---|---|---|---|---|
| Output frequency error after lock (pll_lock) | within 100 ppm | -5.1 ppm | refused: ring at 48.5 MHz just after release | -0.2 ppm | met at tt and ff, open at ss |
| Output duty cycle (pll_lock) | 48 to 52 % | 50.08 % | refused | 50.36 % | open at ss |
| Lock time from reset release (pll_lock) | at most 5 us | 1.89 us | refused | 1.29 us | open at ss |
| Static phase offset (pll_lock) | within 50 ps | 4.3 ps | refused | -25.8 ps | open at ss |
| Output period deviation, 20 mV at 5 MHz (pll_ripple) | at most 40 ps | 63.4 ps | 123.6 ps | 39.4 ps | open at tt and ss |
| Supply current with the dividers (pll_current) | at most 1.5 mA | 1.33 mA | | | met |
| Divider edges lost at the VCO peak (overshoot) | 0 | 0 at 899 MHz | 0 at 585 MHz | 0 at 1208 MHz | met |
| Lowest VCO frequency (vco_range, extracted core) | at most 200 MHz | 135.0 MHz | 111.3 MHz | 102.2 MHz | met |
| Highest VCO frequency (vco_range, extracted core) | at least 340 MHz | 731.9 MHz | 403.1 MHz | 1026.5 MHz | met |
| Highest ring frequency, pitro_core (core_range) | at least 340 MHz | | 403.2 MHz (worst) | | met, DRC clean, LVS match |
| Supply sensitivity at 300 MHz (vco_supply, extracted core) | within 0.2 %/% | 0.090 | -0.108 | 0.081 | met |
| Pump mismatch, 3 sigma of 30 samples (cp_match) | within 8 % | -3.80 to 3.83 % | | | met |
| Phase margin of the bias loop and pump buffer (bias_loop) | at least 45 deg | 47.8 | 53.8 | 54.9 | met; crossover at 300 MHz 30.5, 17.6, 23.8 MHz |
| Start-up after power-up and reset release (bias_startup) | at most 1 us | 0.017 us | 0.299 us | 0.055 us | met |
| Period jitter estimate from .noise, stretch (delay_noise) | at most 5 ps | 3.2 ps | 2.2 ps | 5.4 ps | stretch, missed at ff |
| Supply sensitivity, stretch (vco_supply) | within 0.1 %/% | 0.090 | -0.108 | 0.081 | stretch, missed at ss |

pll_lock prints VCTRL at reset release (1.20 V at tt, 1.63 V at ff) and the lowest VCO rate over four cycles after release (61 and 86 MHz). The two planted faults (the replica pair's gate on VDDA, and a missing via in the half cell) were caught in the same run. Runs outside CI (crossings, core ripple, 100 us ramp, ripple split, B = 34, mismatch offset) are recorded in `doc/benches.md` and the block notes.

## Using it

The project needs the machine's EDA tools: ngspice 45 with Verilator support (`ngspice vlnggen`), Yosys, Icarus Verilog, Magic, Tcl, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lock` | Builds everything and runs the whole circuit from reset at tt_1v80_27c, printing its lock figures (about 12 minutes) |
| `make model_lock` | Runs the loop model from reset and prints lock.tcl's figures (about 2 s); `PARAMS=path` picks the parameter file |
| `make divider_sweep`, `make ripple_sweep` | Loop model sweeps over every divider code and over the ripple frequency, outside CI (records in `doc/benches.md`) |
| `bash .ci/run` | What CI runs: installs what is missing, builds everything, runs `signoff run` on every configuration in `signoff/`, prints the open items, then the logic and measurement tests |
| `make all` | Builds the cosimulation library, the gate-level netlist and the layout of the drawn core |
| `make layout_png` | Draws the pictures of the drawn blocks in `doc/` |
| `make crossings` | Runs the block benches at the corner crossings, outside CI |
| `make core_ripple` | Runs the core under 5 MHz ripple on VDDA with the control held, outside CI |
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
| `tests/` | Measurement tests on synthetic waveforms (`tests/cases/`, generated by `tests/make_cases.tcl`) and the logic testbench |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and pictures of the drawn blocks |
| `notes/` | Design notes a block, with the failures met on the way |
