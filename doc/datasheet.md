# PITRO datasheet

PITRO is a clock-multiplying PLL hard macro in SKY130 for an industrial motor-control chip. It takes a 10 to 50 MHz reference and gives a CMOS clock at Fout = (Fref / I) x B / O with a 50 % duty cycle. The loop is a self-biased PLL after Maneatis ("Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques", IEEE Journal of Solid-State Circuits, 1996). The delay cells, both charge pumps and the bias generator share one bias current, so the damping factor and the ratio of loop bandwidth to reference frequency are set by capacitor ratios and B, and they hold over process, supply and temperature. Its headline figure is the output period deviation while the chip's logic puts 20 mV of ripple on the supply.

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| REF | input | VDDD | Reference clock, 10 to 50 MHz |
| RST_N | input | VDDD | Asynchronous reset, active low; hold it low for at least 0.8 us after the supplies are up |
| DIV_I[2:0] | input | VDDD | I - 1, so I is 1 to 8 |
| DIV_B[5:0] | input | VDDD | B, 4 to 63; codes 0 to 3 divide by 4 |
| DIV_O[3:0] | input | VDDD | O / 2, so O is 2 to 30 and even; code 0 gives O = 2 |
| CLKOUT | output | VDDD | Fout, 50 % duty cycle |
| VDDA, VDDD, VSS | supply | | 1.62 to 1.98 V, one common ground |

The divider pins are static. A change takes effect at the next terminal count of that divider, or one period later if it comes in the last VCO cycle before that terminal count (for O, the last VCO cycle of a half period). The loop then relocks (the logic bench checks the exact edge counts around each change). The legal operating region is Fref / I from 10 to 50 MHz and Fref x B / I from 200 to 340 MHz.

| Example | REF | I | B | O | VCO | CLKOUT |
|---|---|---|---|---|---|---|
| Specification rows | 25 MHz | 1 | 12 | 2 | 300 MHz | 150 MHz |
| Low reference | 10 MHz | 1 | 34 | 2 | 340 MHz | 170 MHz |
| Divided reference | 50 MHz | 2 | 12 | 6 | 300 MHz | 50 MHz |

## Operating conditions

| Parameter | Min | Max |
|---|---|---|
| VDDA, VDDD | 1.62 V | 1.98 V |
| Junction temperature | -40 C | 125 C |
| REF frequency | 10 MHz | 50 MHz |
| REF source | 50 ohm, 200 ps edges | |
| CLKOUT load | sky130_fd_sc_hd__clkbuf_16 input and 50 fF | |
| Supply ripple for the period deviation row | 20 mV peak at 5 MHz on VDDA and VDDD | |

Start-up: the supplies ramp with RST_N low. While HOLD is asserted (from RST_N low until both clock domains of the dividers run) the phase detector is cleared and the bias generator presets VCTRL to a swing at which the ring runs slowly, within about 0.6 us of power-up. In the same time the replica tap settles to its ratio, so the supply rejection after power-up is the rejection from a settled state (ramp_supply). The loop then approaches its target from below.

## Results

Every row comes from the CI run of `.ci/run` on a clean clone on 2026-12-25 at 10:33 (signoff 1.6c, 36.5 minutes on 8 cores) on the committed circuit, except the mismatch offset, a recorded run of the circuit before the pump legs, and the ripple row from a supply ramp, a recorded run of the committed circuit. The ring (vco) and bias_gen are simulated from their extracted layouts (capacitance only), the other blocks from their schematics with estimated wire loads. "Model" marks figures of the real-number loop model, "estimate" the .noise estimate.

| Row | Limit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | Source | Status |
|---|---|---|---|---|---|---|
| Lock time from reset release (pll_lock) | at most 5 us | 2.49 us | 2.53 us | 3.01 us | whole circuit, extracted core | met |
| Static phase offset (pll_lock) | within 50 ps | -10.4 ps | 3.2 ps | 0.1 ps | whole circuit, extracted core | met |
| Static phase offset, five fixed-seed mismatch samples (make spo_mismatch, outside CI) | within 50 ps | -19.0 to 17.7 ps | | | whole circuit from reset, extracted core | met |
| Output period deviation, 20 mV at 5 MHz (pll_ripple, from near lock) | at most 40 ps | 26.1 ps | 49.7 ps | 25.8 ps | whole circuit, extracted core | not met at ss |
| The same from a supply ramp and reset (make ripple_ramp, outside CI) | at most 40 ps | | 49.0 ps | | whole circuit, extracted core | not met at ss |
| Supply current with the dividers (pll_current) | at most 1.5 mA | 1.03 mA | | | whole circuit and gate-level dividers | met |
| Divider edges lost at the VCO peak (overshoot) | 0 | 0 at 849 MHz | 0 at 539 MHz | 0 at 1147 MHz | pll_core, gate-level div_fb | met |
| Lowest VCO frequency (vco_range) | at most 200 MHz | 134.6 MHz | 111.1 MHz | 138.8 MHz | extracted core | met |
| Highest VCO frequency (vco_range) | at least 340 MHz | 733.9 MHz | 385.8 MHz | 1034.4 MHz | extracted core | met |
| Supply sensitivity at 300 MHz (vco_supply) | within 0.2 %/% | 0.082 | 0.004 | 0.078 | extracted core | met |
| Supply sensitivity 5 us after a supply ramp from 0 V and the HOLD preset (ramp_supply) | within 0.2 %/% (the project's own row) | 0.090 | 0.027 | 0.084 | pll_core's wiring, extracted core | met |
| Supply sensitivity at 5 MHz, control riding VDDA (core_ripple) | at most 0.12 %/% (the project's own) | 0.104 | 0.097 | 0.106 | extracted core | met |
| Pump mismatch, 3 sigma of 30 fixed-seed samples (cp_match) | within 8 % | -3.83 to 4.02 % | | | schematic | met |
| Bias loop phase margin (bias_loop) | at least 45 deg | 76.9 | 87.7 | 76.2 | extracted core | met |
| Start-up after power-up and reset release (bias_startup) | at most 1 us | 0.062 us | 0.085 us | 0.045 us | extracted core | met |
| Model lock time against the transistors (model) | within 20 % | -17.72 % (2.0451 against 2.4854 us, both to 4.2 us) | | | model and whole circuit, same block runs | met |
| Logic bench failures (logic_bench) | 0 | 0 | | | model and RTL | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL, Icarus | met |
| Route violations (logic_flow) | 0 | 0 | | | stock flow, sky130hd | met |
| Setup and hold slack, slow Liberty (logic_flow) | at least 0 | 0.199 and 0.304 ns | | | ss_100C_1v60, 5 % derate | met |
| Setup and hold slack, fast Liberty (logic_flow) | at least 0 | 0.375 and 0.161 ns | | | ff_n40C_1v95, 5 % derate | met |
| Period jitter, stretch (delay_noise) | at most 5 ps rms | 3.2 ps | 2.2 ps | 5.4 ps | estimate from .noise on the delay cell | stretch, missed at ff |
| Supply sensitivity, stretch (vco_supply) | within 0.1 %/% | 0.082 | 0.004 | 0.078 | extracted core | stretch, met |

The ripple row is met at tt and ff and missed at ss, at 49.7 ps from near lock (pll_ripple in CI) and 49.0 ps from a supply ramp and reset with the ripple from 5 us after release (`make ripple_ramp`, run ripple_ramp_ss_1v62_m40c of 2026-12-25, locked within 2.1 ppm). The two starts agree because the replica tap settles within about 0.5 us of the ramp. The deviation is a 5 MHz sine with little reference-rate pattern. On the circuit before the pump legs and the upper VBP clamp (make ripple_split, not run again) VDDA alone gave 34.7 ps and VDDD alone 14.5 ps at ss. The ring inside the whole circuit rejects 5 MHz worse than the drawn core on its own (0.097 %/% at ss), because the idle pumps and C2 pull VBP off the buffer's own response to the supply. The pending list and the bench notes carry the analysis and the four attempts.

Loop figures from the model bench's block runs (`make model_loop`, model, runs px_CORNER of 2026-12-24, on the circuit before the tap divider): at Fref 25 MHz, B 12 the crossover is 0.040, 0.065 and 0.037 of the comparison frequency, the phase margin 53.8, 58.3 and 60.3 degrees, zeta 0.75, 1.11 and 0.92 and the loop lifts 5 MHz by 1.18, 1.34 and 1.17 at tt, ss and ff. The ss figure is over the loop's own target of 1.3 (pending list).

The damping holds over B because the proportional pump follows B. The divider logic switches its legs in quarters of the B = 12 current, from three quarters at B 4 to 6 up to seven at B 28 and above, the first step at or above sqrt(B / 12). Over all 78 legal settings zeta stays within 0.70 to 0.92 at tt, 1.03 to 1.39 at ss and 0.86 to 1.12 at ff, and the phase margin at or above 51.9 degrees (model). While the acquisition boost is on, the legs double the proportional pump as well.

The legal region is REF and Fref / I from 10 to 50 MHz with the VCO from 200 to 340 MHz. On transistors from reset (`make legal_lock`, records in the bench notes, made before the last two changes of bias_gen, its amplifier copy and clamp follower and then the tap divider) the loop locks at Fref 10 MHz with B 34 in 5.41, 3.71 and 6.21 us at tt, ss and ff (125 comparison periods are 12.5 us there), and at Fref 50 MHz with B 4 and B 6 in 2.37 and 2.21 us at tt. At Fref 50 MHz it misses 125 comparison periods (2.5 us) with B 4 at ss (2.83 us) and with B 6 at ff (2.55 us), and B 4 at ff locks with an offset of -79 ps. The grid model at tt locks 76 of the 78 legal settings within 125 comparison periods (`make divider_sweep`), missing B 4 and B 5 at 50 MHz. These stay on the pending list.

The static phase offset at a 10 MHz comparison frequency is -12.5, 20.6 and -22.9 ps at tt, ss and ff at Fref 10 MHz, B 34 (`make legal_lock`). The leakage into VCTRL at ff, 1.98 V, 125 C is 0.12 nA on the drawn block (vctrl_leak, run T1_leak_ff of 2026-12-25), which alone gives 1.7 ps at 10 MHz.

The drawn core has a configuration of its own (`signoff/pitro_core.toml`), with DRC clean, LVS matched, the ring's highest frequency and its 5 MHz supply rejection at every corner on the extraction. The drawn blocks measure 101.6 x 128.4 um (bias_gen, of which the tap divider's row takes about 20 um of height), 48.0 x 16.1 um (vco) and 12.0 x 12.7 um (one delay cell).

## Curves

Made by `make plots` from the CI run's records and the model's ripple sweep. The ripple sweep's picture is from the parameter file of 2026-12-24 (bench notes) and was not drawn again.

![Lock transient](lock_transient.png)

VCTRL from power-up at the three corners, from the CI run of 2026-12-25. Reset is released at 0.8 us, after the HOLD preset has brought VCTRL down from VDDA, and the boost holds the integrating pump at four times its current until seven clean comparison periods.

![VCO frequency against VCTRL](vco_curve.png)

The ring's frequency against VCTRL (vco_range, extracted core), with the legal band of 200 to 340 MHz.

![Period deviation against ripple frequency](ripple_sweep.png)

Output period deviation against the frequency of 20 mV of ripple on VDDA, from the model (`make ripple_sweep`, parameters from the model bench's block runs at tt on the committed loop). The model leaves out the delay modulation between the VCO and CLKOUT and ripple on VDDD, so it reads below the transistors (18.0 ps at 5 MHz against 25.7 ps with the ripple on VDDA alone).

![Drawn bias generator](bias_gen_layout.png) ![Drawn ring](vco_layout.png)

The drawn core: the bias generator and the ring of four delay cells.

## Changes from the published self-biased form

| Change | Reason |
|---|---|
| Loads and replicas are pfet_01v8_lvt | With pfet_01v8 loads the swing would exceed 1.3 V at ss -40 C |
| The bias amplifier has a complementary input (nfet and lvt pfet pairs into one output) | VCTRL spans about 0.45 V (ss) to 1.6 V (ff), which neither pair covers alone |
| The replica pair's gate sits on a tap five fourteenths of the way from VDDA to VBP, not on VDDA. A poly divider of about 1 Mohm sets it, from a copy of the VBP buffer, with capacitors that hold its ratio at high frequency | The ring's tails work near the crossing point at a lower Vds. With the replica tail at a similar Vds the loop also corrects the tails' drain dependence, which was most of the supply sensitivity at ss. The divider carries enough current to set the tap within about 0.5 us of any supply ramp at every corner, and its own buffer keeps that current off VBP |
| The bias amplifier's dominant pole has a nulling resistor, and the pumps take their bias from small copies of the tail current instead of mirroring VBN | The amplifier then crosses over above 100 MHz with at least 45 degrees, so VBN follows 5 MHz supply ripple |
| The integrating pump is boosted four times from reset release until seven clean comparison periods | The loop crosses over near a twentieth of the comparison frequency against supply ripple, and would otherwise take 4 to 5 us to lock |
| A tail-current ceiling and a clamp on how far VBP can fall bound the VCO peak | The proportional pump pulls VBP below VCTRL during acquisition, and no fixed VCTRL floor bounds the peak over the corners. The feedback divider is proven at the measured peak |
| A current floor and a HOLD preset to a swing, set by a diode of the load's device type against a long nfet | At power-up C1 holds VCTRL at VDDA, where every self-biased current is zero. No fixed current can serve as the preset at both ss -40 C and ff 125 C, and the diode settles C1 with nothing to hunt, so VCTRL at release is one point (1.18, 0.81 and 1.60 V at tt, ss and ff) |
| The proportional pump has legs switched from B, and the boost doubles it | Zeta falls as the square root of B at a fixed VCO rate, and the boosted loop would ring |
| An upper clamp on VBP, referred to a copy of the load, sinks it once a load would carry less than 0.7 of its share | The ring is slowest only tens of millivolts above the quiescent VBP, so without it a long DN pulse threw VBP to the rail, or sped the ring up, and the loop fell into a limit cycle at large B |
| Both pumps are cascoded, with a replica node held at the output by a buffer | Keeps the systematic mismatch small over the VCTRL window and stops charge sharing on switching |
| C1 and C2 are returned to VDDA | VCTRL then follows supply ripple above the loop bandwidth, and the symmetric loads keep their swing |
| The feedback divider has a full-rate 2/3 prescaler ahead of a half-rate counter | It must count at the VCO's acquisition peak, up to 1.2 GHz at ff |

## Tool limits

- ngspice transients are noiseless. Random jitter is a .noise estimate on the delay cell, turned into period jitter (delay_noise), and is labelled as one.
- Extraction gives capacitance only. Substrate coupling from neighbouring logic is not covered by any figure here.
- The stock OpenROAD flow assumes an ideal clock. The logic flow's constraints replace it with the measured edge at the clock pin (the 20 to 80 % slew of clkbuf_4 after the converter, measured by the overshoot bench at the VCO peak).
- The model's ripple sweep leaves out the delay modulation between the VCO and CLKOUT, so it reads low against the transistors.

## Figure of merit

The figure of merit is 10 log10((sigma_t / 1 s)^2 x P / 1 mW). With the period jitter estimate of 3.22 ps rms at tt (delay_noise, a .noise estimate on one delay cell turned into period jitter) and the supply current of 1.03 mA at 1.8 V (pll_current, 1.85 mW), it is -227.2 dB. It is an estimate, because the jitter figure is.
