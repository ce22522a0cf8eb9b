# Layout of the drawn core

The drawn core is the ring VCO and its bias generator. Each block is drawn by its own Magic Tcl script under `layout/`, from the kit's device generators (`magic::gencell`), with the devices placed by hand and every wire written out in the script. `make layout` runs the scripts and writes `build/layout/delay_cell.gds`, `vco.gds` and `bias_gen.gds`; `make layout_png` draws the pictures in `doc/`. The helpers that both scripts use (placing a device by its gate centre, vias with their pads, tap rows, pins, and the delay cell's half) are in `layout/common.tcl`.

Routing uses the metals the same way in both blocks:

| Layer | Use |
|---|---|
| li, metal1 | device strips, gate pads, rails and short local joins |
| metal2 | vertical lines from a device to its net, the VBN bus in the delay cell |
| metal3 | horizontal tracks, MIM bottom plates |
| metal4 | MIM top plates and their risers, vertical spines that join a net's tracks in bias_gen |

## Delay cell

The cell is 12.0 x 12.6 um and is built from two identical halves. A half holds one W = 4 um tail device, one input device, its VBP-gated load and its diode load, and the MIM cap of its output node. The right half is the left half moved by 6 um, so the two input devices, the two pairs of loads and the two caps match in orientation and surroundings, and OUTP and OUTN see the same wiring. From the bottom: the VSS rail over a substrate tap row, the VBN bus on metal2 with the tail gates under it, the tails, the tail node joining both halves on metal1, the input devices, the VBP bus, the loads in one n-well, and the VDDA rail over an n-tap row. The caps lie over the input devices and loads, their bottom plates one metal3 sheet on VDDA and their top plates brought down to the output column by a via stack 1.34 um below the cap.

| Pin | Layer | Place |
|---|---|---|
| VSS, VDDA, VBP | metal1 | rails across the cell, both edges |
| VBN | metal2 | bus across the cell, both edges |
| INP, INN | metal2 | top edge, x = 2.215 and 8.215 um |
| OUTN, OUTP | metal2 | top edge, x = 3.17 and 9.17 um |

Rails and buses run edge to edge, so cells that abut share them.

## Ring

vco places four delay cells side by side (48.0 x 16.0 um). The links between stages run on five metal3 tracks above the row, each pin rising to its track on metal2. Stage outputs go to the next stage's inputs on the two lower tracks (two OUTN links share one), and the crossed feedback from the last stage to the first takes the two upper tracks, which also carry the ring outputs OUTP and OUTN for the converter. VDDA, VSS, VBN and VBP are labelled at the left end of the row.

The two outputs of a cell sit in opposite halves, and each feeds the next cell's input of the same sign, which sits in the other half. An OUTN link is therefore about 17 um long and an OUTP link about 5 um. Each OUTP track runs on toward the next OUTP column as far as the spacing allows, which brings the wiring of the inner nodes to 8.6 to 8.8 fF (OUTP side) against 10.0 to 10.9 fF (OUTN side), from 7.4 to 7.7 against 9.6 to 10.8 fF before. The feedback nodes carry 14.4 fF (OUTP) and 12.8 fF (OUTN). All of these are small beside the 29 fF MIM cap and the device capacitance on each node.

## Bias generator

bias_gen is drawn from a device table in the script. Each line gives a device's generator, finger width, length, finger count and its drain, gate and source nets, so a size change is a one-line edit and the rows, channels and tracks follow. A line whose drain and gate are pairs is a matched pair. The script splits it into single-finger devices and places them A B B A, which LVS merges back into the schematic's two devices. Both input pairs of the amplifier are drawn this way (an_in as 4 x 2 um nfet_01v8 and ap_in as 4 x 4 um pfet_01v8_lvt, two fingers a side). The nulling resistor (kind r) sits in a row like a device, its top contact rising to the channel above and its bottom contact falling to the one below. The tap divider's units (kind rs) are folded by the kit's generator into an odd number of segments, so one end contact sits at the top right and the other at the bottom left. Each unit is one device of 73.86 um in LVS. The table alternates which net a unit has at its top, so the node between two units stays in one channel.

The rows, from the bottom, are:

| Row | Holds |
|---|---|
| pfet | the fourteen tap divider units Xtap_1 to Xtap_14 (five segments of 15.5 um each), in one n-well on VDDA, MID's ends at the bottom |
| wells | the upper clamp's follower Xcu_sink, in its own n-well on VBP |
| nfet | the reference mirror, the floor sink, the HOLD sink and switches, the native clamp follower, and the replica at the right end |
| nfet | the VBP buffer and the tap buffer's tail and input, the VBN-gated copies (clamp, floor, pfet-half copy, nfet-half tail), the nfet input pair, the pfet half's loads, Xrz, the two VBN diodes |
| pfet | the HOLD source and switches, the clamp sense device, the VBP buffer's and the tap buffer's loads, the pfet half's mirror and tails, the pfet input pair, the nfet half's loads, the driver |
| pfet | the preset sense device, the floor reference, the reference source and mirror, the current ceiling (16 fingers of 12.5 um) |

Rows start at the left edge, and a row shorter than the block is pushed to the right edge, where the amplifier and VBN are. The wells row, which holds only the clamp follower, goes there too, near the VBP devices of the rows above. The amplifier and the VBN devices sit at the right ends of the two middle rows, on either side of one channel, with the replica's tail right under the VBN diodes. The amplifier output A, the driver's gate, Xrz and the VBN diodes therefore meet in that channel within about 15 um, and the driver's drain reaches VBN one row higher.

Gates leave downward and sources and drains upward, each on a straight metal2 line to its net's metal3 track in the channel between two rows. Nets whose spans in a channel don't overlap share a track. A line rising from the row below must meet its track under any line falling from the row above at the same place, and the script orders the tracks to keep that. A cycle, or two lines of different nets that still meet, is printed as CLASH, and the row order is then changed by hand. A net in more than one channel is joined by a metal4 spine placed near the middle of its own terminals, not at the block edge, which keeps every track short. VBN's spine is at the right edge, where its track in the amplifier channel ends as the VBN pin, facing the ring and the pumps.

The two tap caps (11.6 and 8.6 um) and the 17.5 um compensation cap lie under the bottom channel, the compensation cap at the right under the amplifier end and the tap pair centred under the divider's two MID ends, so that MID's track in that channel is a few microns long. Each plate rises to its track on metal4, the top plate from inside its own area and the bottom plate from the kit's contact strip on the cap's right side.

The replica half cell is drawn by the same code as a half of the delay cell, with the second tail device in the place of the other half's tail. Its input device, loads and tail therefore match the ring's in orientation and surroundings. In the replica the VBP bus carries VCTRL and the input column carries MID.

| Pin | Layer | Place |
|---|---|---|
| VBN | metal3 | right edge, in the amplifier channel |
| VDDA, VSS, VCTRL, VBP, HOLD, SENSE | metal3 (VDDA on the via to metal4) | right end of the net's track that reaches farthest right |
| REP | metal3 | above the replica, near the right edge |

The block is 101.6 x 128.4 um (`make layout` of 2026-12-25). The tap divider's row and its channel make up most of the 20.7 um of height that it gained over the diode tap, whose fourteen diodes of 0.42 x 2 um fitted in a row 3 um high. The block was 101.6 x 107.7 um with them, 75.67 x 106.95 um (8,093 um2) before the preset diode, the upper VBP clamp and the floor's nfet reference, and 149.8 x 138.8 um (20,790 um2) for the first drawing. Most of the empty space is above the divider at the left, under the tap caps, and at the left end of the amplifier's nfet row.

Wiring capacitance is the sum of every extracted capacitor on the net, to the substrate and to other nets, from Magic's extraction by `signoff extract signoff/pitro_core.toml bias_gen`. The previous drawing was extracted at commit c028341, where the schematic had already changed, so that extraction failed LVS and its figures were read from the flat netlist. There the 2.5 pF array sat on A, so no CZ existed.

| Net | First drawing (fF) | Tap at two fifths (fF) | Diode tap at five fourteenths (fF) | This drawing, in all and to VSS (fF) |
|---|---|---|---|---|
| VBN | 116.0 | 25.0 | 26.3 | 28.6, 15.3 |
| A | 178.5 | 22.3 | 19.9 | 21.5, 6.2 |
| CZ | | 34.4 | 34.8 | 37.2, 5.3 |
| REP | 34.5 | 2.7 | 2.7 | 2.7, 0.5 |
| SENSE | 40.7 | 9.0 | 8.8 | 8.5, 1.8 |
| VBP | 71.2 | 42.5 | 49.3 | 39.7, 11.5 |
| MID | 78.6 (eight-diode string) | 40.2 | 37.3 | 42.1, 6.9 |

Of CZ's 34.4 fF, 28.7 fF is to VDDA, mostly the compensation cap's own plate edges, and so adds to the 0.6 pF. MID's wiring to VSS sets the tap's error under 5 MHz ripple (bias generator notes), against about 0.43 pF of tap caps. The last two columns are from `signoff extract` of the diode tap (commit 2caa414) and of this drawing on 2026-12-25.

## Checks

`signoff run signoff/pitro_core.toml --only drc,lvs` passes for the three drawn cells: DRC in Magic's full rules and the kit's KLayout deck, and LVS by Magic and netgen for delay_cell (10 devices), vco (40) and bias_gen. `--only faults` passes too: the planted fault `tests/faults/pair_drain_via.patch` (the drain via of the shared half cell left out) is caught by LVS. The bias generator's planted fault, `tests/faults/replica_gate_vdda.patch`, builds clean and matches its patched schematic, so only the supply-sensitivity row of `signoff/pitro.toml` can catch it.

The benches below ran one corner at a time with `signoff sim` on the extracted ring and bias generator, with the converter and pumps from their schematics where the bench has them. Each run folder was copied to `build/signoff/CONFIG.sim.BENCH.CORNER` after the run, because the next corner empties the folder.

| Figure (extracted) | Row limit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c |
|---|---|---|---|---|
| core_ripple core_dynamic_sens_pct_per_pct | at most 0.12 | 0.107 | 0.394 | 0.109 |
| core_range fmax_mhz | at least 340 | 736.8 | 426.6 | 1030.3 |
| core_range fmin_mhz | | 135.0 | 111.5 | 102.3 |
| bias_loop phase_margin_deg | at least 45 | 56.9 | 51.9 | 65.2 |
| bias_loop ugb_300_mhz | | 151.9 | 106.8 | 77.0 |

The run folders are `pitro_core.sim.core_ripple.CORNER`, `pitro_core.sim.core_range.CORNER` and `pitro.sim.bias_loop.CORNER`. On the schematic the core's 5 MHz sensitivity is 0.097, 0.063 and 0.101 %/% at tt, ss and ff.

core_ripple misses at ss, and the drawn ring is the cause, not the bias generator's wiring. Two diagnostic runs at ss took layouts away in a scratch copy of the configuration: with every block from its schematic the figure is 0.063 %/% (`scratch_schem.sim.core_ripple.all_schematic.ss_1v62_m40c`), and with the schematic bias generator but the extracted ring it is 0.456 %/% (`scratch_schem.sim.core_ripple.bias_schematic.ss_1v62_m40c`), against 0.394 with both extracted. The extracted ring needs VCTRL 0.080 V lower for 300 MHz at ss (0.544 V against 0.624 V, from the bench's own search), where the tap's ratio, set on the schematic ring, is steep (bias generator notes, known limits). The tap or the ring's output wiring will have to be set again on the extracted ring.

The static row misses at ss too, and again not because of the bias generator's wiring. vco_supply gives -0.336 %/% on the extracted core (`pitro.sim.vco_supply.ss_1v62_m40c`, limit -0.2 to 0.2) and -0.337 %/% with the schematic bias generator and the extracted ring (`scratch_bias_schem.sim.vco_supply.ss_1v62_m40c`). With `tests/faults/replica_gate_vdda.patch` applied in a scratch copy of the project, the extracted core gives +0.359 %/% at ss. The fault moves the figure by 0.7 %/%, but the row also fails without it at ss, so the fault check can't count as a catch until the clean core passes there.

core_range runs bias_gen, vco, d2s, a sky130_fd_sc_hd__clkbuf_4 and 20 fF over VCTRL from 0.45 V up. A point counts only when the ring and the buffered clock run at the same rate with full swing. Each point is a 70 ns transient read from 32 ns on. With 60 ns the slowest points had too few edges in the window and were dropped, which put fmin near 200 MHz at tt.

## Problems met

**Schematic wire loads refused by LVS.** The delay cell and bias_core carried ideal capacitors as estimated wire loads, and LVS refuses ideal elements. They were removed from both schematics once the blocks were drawn, because the extraction now supplies the wiring.

**MIM spacing to other metal3 (capm.11).** The via stack from the output column to the cap's top plate first sat 0.5 um below the cap, and the neighbouring half's bottom plate was 0.54 um from the cap. The stack was moved 1.34 um below the cap, and the two bottom plates became one metal3 sheet across the whole cell, which also clears the wide-metal3 spacing.

**N-tap at the cell edge.** The tap rows ran to the cell edge, where the n-well's 0.18 um overlap of the tap fails on a cell drawn alone. The tap rows stop 0.2 um inside the edge.

**Open drains in bias_gen.** The first extraction had 88 nets against 30, because the metal1 extension of every second strip (the one with the higher via) started 0.25 um above the strip top. It now starts at the strip top.

**Bottom plates of the cap array apart.** The kit's 2 x 2 array connects the top plates in columns and the bottom plates in pairs, so LVS found two caps on a separate net. A metal4 strap and a metal3 fill join them.

**Magic reusing saved cells.** `load` reads a cell saved by an earlier run, so a second run placed the replica on top of its old copy, and after `getcell` the selected cell became the target of the next device. Each script now deletes a cell's old .mag before it starts the cell, and the device helper clears the selection first.

**Extracted ring slower than the schematic.** With the bias generator of the previous commit (ceiling at 25 times the reference), the extracted ring reached only 308 MHz at ss against 360 MHz on the schematic, because each output node carries about 5.5 fF of wiring against the 3 fF assumed. The current bias generator (ceiling at 50 times the reference) gives 403.2 MHz at ss on the extracted core. The longer OUTP links cost about 2% of the frequency (411.5 MHz at ss before them).

**Tie lines against the first gate.** In the redrawn bias generator the tie via of a row first sat 0.6 um from the row start, on the same spot as the first device's gate pad, and the two falling lines met (CLASH). Devices now start 1 um into the row and the tie sits at 0.35 um.

**Single-terminal tracks.** A net with one terminal in a channel got a 0.4 um square of metal3, under the minimum area (met3.6). Every track is now at least 1 um long.

**Compensation cap inside the amplifier row.** Drawing Xcomp as a device at the right end of the amplifier's nfet row, with its plates taken down to the channel below, took the cap strip down to 5.4 um. The row grew by 8 um and the spines had to go round the cap. Against the same drawing with the cap under the bottom channel (before short rows were pushed right), the block only fell from 6,580 to 6,510 um2, while VBN rose from 29.8 to 40.9 fF, A from 27.4 to 31.6 fF and VBP from 51.7 to 61.7 fF, with a metal4 minimum-area error left. The cap stayed under the bottom channel.
