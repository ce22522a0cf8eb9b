# Ring VCO and delay cell

## Design

The VCO is a ring of four delay cells with one crossed connection, so it runs at f = 1 / (8 t_d). Each cell is an NMOS differential pair (nfet_01v8_lvt, W/L = 1.5/0.15) on a tail at VBN, with symmetric loads. Each load is a diode-connected pfet_01v8_lvt in parallel with an equal pfet_01v8_lvt whose gate is VBP, so the output swings from VDDA down to VBP, which bias_gen holds at VCTRL. The lvt pair keeps the tail out of triode at ss, 1.62 V, -40 C, where the swing is largest.

The tail is fixed for the whole project at nfet_01v8, L = 0.5 um, W = 8 um, drawn as two W = 4 um devices, because both charge pumps mirror it. It has a Vdsat near 0.14 V at 40 uA.

The intrinsic node capacitance of such small devices is only about 10 fF, which puts the ring above 2 GHz at 40 uA. We add a 3.8 x 3.8 um cap_mim_m3_1 (about 29 fF) from each output to VDDA to bring 300 MHz down to a tail current in the mid 40s of uA at tt. The capacitor is referred to VDDA, like the loads, so a supply step moves the outputs together with VDDA.

## Ports

| Block | Ports |
|---|---|
| delay_cell | VDDA VSS INP INN OUTP OUTN VBN VBP |
| vco | VDDA VSS VBN VBP OUTP OUTN |
| d2s | VDDA VSS INP INN VBN OUT |

A high INP pulls OUTN low. The vco file holds only the ring, and a deck must include the delay cell, as the configuration lists it as a cell.

## Converter

d2s is an lvt pair on its own delay-cell tail at VBN, with diode-connected lvt loads. Each load is copied at twice its current. One copy pushes into the output node and the other goes through an NMOS mirror and pulls from it, so the node swings rail to rail. Two inverters follow. The integrator places a sky130_fd_sc_hd__clkbuf_4 after OUT. The converter draws about three tail currents (near 140 uA at tt).

## Results

These are first-cut figures from `signoff sim` runs of the block benches on the schematic, made before the loop was closed around it. The bias generator changed after them (quarter-scale VBP buffer, VBP clamp, whole-tail VBN diode, 1.5 pF compensation). The README gives the figures of the current circuit and the run that made them.

Measured with vco_range, vco_supply and delay_noise. The figures are from the schematic with estimated wire loads. Kvco and kvbp are both negative because the frequency rises as VCTRL and VBP fall.

| Figure | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|
| fmin_mhz | 94.0 | 126.3 | 134.1 |
| fmax_mhz | 867.7 | 413.2 | 1333.1 |
| vctrl_300_v | 1.036 | 0.583 | 1.561 |
| kvco_mhz_per_v | -917 | -872 | -837 |
| kvbp_mhz_per_v | -235 | -261 | -315 |
| id_ua | 46.9 | 77.4 | 23.8 |
| sens_pct_per_pct | 0.083 | 0.286 | 0.101 |
| sens_gnd_pct_per_pct | 5.66 | 5.04 | 5.68 |
| period_jitter_rms_ps (estimate from .noise) | 3.5 | 2.2 | 6.3 |

Note that the tail current at 300 MHz moves by more than three to one between ss and ff. At ff the loads' low threshold gives a small swing (VDDA - VCTRL is about 0.42 V at 300 MHz), so the same frequency needs far less current. The small swing is also why the jitter estimate is highest at ff, where the slew at the crossing is about half that at tt.

Two rows still miss. At ss the supply sensitivity is 0.29 %/%, against 0.2, because the 300 MHz point there (VCTRL near 0.58 V, 77 uA) sits where the bias loop has lost most of its gain (see the bias generator notes). At ff the jitter estimate is 6.3 ps against the 5 ps stretch goal. fmax at tt and ff is far above 340 MHz, because nothing but the 0.45 V end of VCTRL bounds it yet.

The converter gives full-swing edges after the clkbuf_4 at every live sweep point, the 1.33 GHz point at ff included, since vco_range requires them. Its duty cycle is not measured yet.

## Design failures

- The first ring ran above 2 GHz at 40 uA with no added load, because the intrinsic node capacitance is near 10 fF. A 6 x 6 um MIM capacitor then overshot to about 130 MHz. The value was settled at 3.8 x 3.8 um by interpolation from those two sweeps.
- With an ideal replica amplifier in a scratch deck the op solved at VBN of over 1000 V, because the amplifier's sign was inverted (the pair's INP side pulls OUTN low, not OUTP). The deck then also hung in transient with "timestep too small" on the pair's body node. Both cleared once the sign was corrected and the amplifier output was limited to the rails.
- The sweep in vco_range first stopped at 1.6 V. At ff the ring still ran at 266 MHz there, so fmin missed. The sweep now runs up to 0.1 V below VDDA, and the floor clamp sets where VCTRL really ends.

## Crossings

`make crossings` (benches/crossings.tcl) runs the block benches at the corner crossings that the operating ranges allow, outside CI, on the extracted ring and bias generator, and writes build/crossings/summary.txt. The runs below are from 2026-12-25, with the tap divider on its own buffer (`tclsh benches/crossings.tcl` with vco_supply, ramp_supply, core_ripple and bias_startup, then vco_range and bias_loop). The jitter estimates are from the runs of 2026-12-24, because delay_noise holds only the delay cell, which did not change.

| Crossing | fmin / fmax (MHz) | sens (%/%) | sens after a ramp (%/%) | 5 MHz sens (%/%) | worst phase margin (deg) | start_us | jitter estimate (ps) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 101 / 448 | 0.043 | 0.058 | 0.096 | 82.2 | 0.111 | 3.12 |
| ff, 1.98 V, -40 C | 111 / 1227 | 0.074 | 0.078 | 0.082 | 49.7 | 0.032 | 3.27 |
| ff, 1.62 V, 125 C | 98 / 774 | 0.071 | 0.077 | 0.100 | 79.2 | 0.056 | 5.35 |
| ss, 1.62 V, -40 C, passives low | 138 / 474 | 0.134 | 0.147 | 0.180 | 82.9 | 0.063 | 2.89 |
| ff, 1.98 V, 125 C, passives high | 113 / 852 | 0.067 | 0.072 | 0.088 | 59.4 | 0.054 | 4.09 |

Every block works at every crossing, and every figure that has a row at the locked corners meets it here, but one. The core's 5 MHz sensitivity at ss with low passives is 0.180 %/% against the 0.12 of the project's core_ripple row (pending: crossing_core_ripple_ss_rclo). The diode tap gave 0.185 there (`tclsh benches/crossings.tcl core_ripple` at commit 6f476d5, in a worktree of its own), so it is not new. The static figure there is 0.134 %/%, inside the 0.2 row but above the 0.1 stretch goal, because the tap is steep at ss and the low passives move the 300 MHz point. The jitter estimate misses the 5 ps stretch goal at ff, 1.62 V, 125 C, as at the ff corner.

The runs of 2026-12-24 with the diode tap gave 40.1 to 80.5 degrees and static sensitivities of 0.059 to 0.135 %/% at the same crossings, and those of 2026-12-23 with the bias generator before it 36.4 to 60.6 degrees and 0.026 to 0.112 %/%.
