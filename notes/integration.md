# Whole-circuit integration notes

Every figure in these notes comes from a `signoff sim` run (or a plain ngspice run of its deck) on the schematic netlists at the corner named, made while the loop was being closed. The README gives the figures of the final circuit from the CI run.

## Event node names in the cosimulation bench
The first pll_lock run never released HOLD. The REF receiver's input sat 1 V above its source, because the adc_bridge's digital output nodes were named `ref` and `vco`, the same names as analog nodes of the deck, and ngspice joined them. The event nodes now carry a `d_` prefix.

## Vector names in .control
`let c = ...` and `let vco = ...` gave vectors that wrdata could not write (`c` is ngspice's speed-of-light constant). The benches write node vectors under their own names (`vcoclk`) or under longer names.

## Interpolated output
With `option interp` the search runs of pll_current wrote ring voltages of tens of volts and the search read 1.8 GHz at VCTRL = 0.9 V. The same deck without interp gave sane waveforms. The whole-circuit pll_lock run with interp had looked sane, so the fault does not show every time. No deck uses interp now; the benches write every time point, and tstart keeps the files short where only a late window is measured.

## Ring stall during acquisition
The first whole-circuit lock at tt stopped the ring for about 0.55 us during acquisition. With UP on most of the time, the proportional pump pulled VBP far below VCTRL through the bias generator's buffer. At the low tail current just after HOLD (about 8 uA a tail), the VBP-biased loads then carried more than the tail, both outputs sat high and the ring stopped. The loop only recovered once the integrating pump had raised the tail current, and the VCO came back near 1 GHz. A pfet_01v8_lvt clamp from VCTRL to VBP now holds VBP within one lvt threshold of VCTRL. The stall is shorter with it, but not gone at tt (the clock is still missing from about 0.44 to 0.99 us, and the peak over four cycles is 728 MHz). A tighter clamp, for example one that tracks the load overdrive, is the next step.

## Loop gains from the block runs
vco_range at tt gives Kvco of -914 MHz/V from VCTRL, but only -216 MHz/V from VBP with VBN held, and the VBP buffer's output impedance with the full-size replica was 4.7 kohm. With two proportional pumps that gave an effective loop resistor near 2.4 kohm and zeta near 0.3 with C1 of 20 pF. The buffer is now a quarter-scale replica at the same current density (19.5 kohm, 1 mV from VCTRL at tt), one proportional pump drives it, and C1 is 16 units (29 pF at tt). By the loop relations that gives wn/wref near 1/14 and zeta near 0.75 at B = 12.

## Bias amplifier with the pumps on VBN
With a pump's 0.83 pF of mirror gates on VBN, bias_loop fell from 53 to 27 degrees at VCTRL = 1.3 V at tt. The VBN diode is now a whole tail (twice the gm, so the VBN pole doubles) and the compensation capacitor is 1.5 pF. The worst margins are now 47 (tt), 50 (ss) and 61 (ff) degrees, with the pump buffer loop at 82 degrees or more over the 340 to 200 MHz control window.

## Ripple row at tt
The first pll_ripple run at tt (with the first, wider VBP clamp) gave 49 ps peak-to-peak against 40 ps, with the loop locked (7 ppm). The static supply sensitivity at tt is 0.09 %/%, so the VCO term of the budget is small. The likely extra is the reference-rate pattern that the proportional pump puts on VBP: the quarter-scale VBP buffer that sets zeta also raises each pump pulse's step on VBP fourfold. A larger C2 or a pump with better up/down matching at the PFD reset overlap are the next things to try. Runs with ripple on VDDA alone and on VDDD alone, which would split the causes, are not made yet.

## Static phase offset at ff against lock at ss
pll_lock at ff first gave a static phase offset of 117 ps. A DC run of bias_gen and a pump with VCTRL held at its ff 300 MHz value showed 99 nA flowing into VCTRL, 88 nA of it through the VBP clamp (an lvt pfet at W/L = 4/0.35 with a few millivolts across it at 125 C) and 12 nA through the HOLD switch. Both were made long (W/L = 1/1), the leakage fell to 3.3 nA and the offset at ff to -21 ps. The weaker clamp then let VBP dip further during acquisition, and in the CI run the loop at ss_1v62_m40c had not settled by the end of the 4 us run (its phase was still moving over the last ten reference cycles). With the first clamp it had settled at ss in 1.29 us. A clamp that is strong during acquisition and has no voltage across it in lock, for example one referred to a replica of VBP rather than to VCTRL, should serve both corners.
