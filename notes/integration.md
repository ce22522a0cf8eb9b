# Whole-circuit integration notes

## Event node names in the cosimulation bench
The first pll_lock run never released HOLD. The REF receiver's input sat 1 V above its source, because the adc_bridge's digital output nodes were named `ref` and `vco`, the same names as analog nodes of the deck, and ngspice joined them. The event nodes now carry a `d_` prefix.

## Vector names in .control
`let c = ...` and `let vco = ...` gave vectors that wrdata could not write (`c` is ngspice's speed-of-light constant). The benches write node vectors under their own names (`vcoclk`) or under longer names.
