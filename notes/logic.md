# Divider logic

The logic is `pll_logic` in `rtl/pll_logic.sv`. It holds the core `pll_dividers` (`rtl/pll_dividers.sv`), which contains every counter, both reset synchronisers and hold, and three kit cells that launch the edges the analog blocks time. The core only produces enables and data, each launched by a rising clock edge, and the kit cells turn them into edges clocked directly by ref_clk and vco_clk. We keep it that way because a cosimulation bridge quantises every edge it passes to the simulator's time step, and the kit cells are then simulated as transistors in every bench.

| Output | Kit cell | Clock | Input |
|---|---|---|---|
| fref | sky130_fd_sc_hd__dlclkp_1 (ref_gate) | ref_clk | ref_en |
| ffb | sky130_fd_sc_hd__dlclkp_1 (fb_gate) | vco_clk | fb_en |
| clkout_q | sky130_fd_sc_hd__dfxtp_4 (out_flop) | vco_clk | out_d |
| hold | none, an inverter in the core | | |
| boost | none, a NOR in the core | | |
| prop_leg[2:0] | none, flops in the core | ref_clk | div_b, boost |

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | Reference clock after the receiver cell |
| vco_clk | input | VCO clock after clkbuf |
| rst_n | input | Asynchronous reset, active low |
| div_i[2:0] | input | I - 1 |
| div_b[5:0] | input | B, codes 0 to 3 divide by 4 |
| div_o[3:0] | input | O / 2, code 0 gives O = 2 |
| fref | output | One ref_clk high phase every I ref_clk cycles (fref = ref_clk for I = 1) |
| ffb | output | One vco_clk high phase every B vco_clk cycles |
| clkout_q | output | vco_clk / O, 50 % duty cycle |
| hold | output | High from reset until both clock domains run |
| boost | output | Acquisition boost of the integrating pump, high from the release of hold while the detector slips cycles |
| prop_leg[2:0] | output | Legs of the proportional pump, from B and boost |

## Operation

Each domain has a two-flop reset synchroniser, cleared asynchronously by rst_n. Every other flop of the domain is reset asynchronously by that synchroniser, so reset asserts at once and releases on a clock edge. hold is set asynchronously by reset. It is released in the ref_clk domain once vco_rst_n has crossed into it through two more flops, which takes about five REF edges after rst_n rises (202 ns at 25 MHz in the cosimulation check). If the VCO does not run, hold stays high.

The clock gates latch their enable while the clock is low and pass the clock while it is high. The enables come from rising-edge flops of the same clock, so they change early in the high phase, after the latch has closed, and ffb and fref are one clean pulse each. Note that a pulse already latched is completed when reset asserts.

div_ref and div_out are down counters with a terminal flag held in its own flop (ref_en, out_last), which is high exactly when the count is zero. At the terminal count the counter reloads from the pins. out_d toggles on every terminal count, so it toggles every O / 2 vco_clk cycles and the duty cycle is 50 % by construction. The dfxtp_4 only retimes it.

div_fb must count at the VCO's acquisition peak (about 600 MHz at the slow corner), so it is split as B = 2P + S, with P = B / 2 and S the lowest bit of B. A 2/3 prescaler runs at the full rate:

| Flop | Next value | Meaning |
|---|---|---|
| tick | NOR(tick, extra) | High for one cycle of every prescaler cycle |
| extra | AND(tick, swallow) | The third cycle of a stretched prescaler cycle |
| fb_half_clk | tick | Clock of the half-rate counter |
| fb_en | AND(tick, fb_last) | Enable of ffb, one vco_clk cycle in B |

Only one gate sits between full-rate flops, and tick drives four inputs. The counter (fb_count, fb_last, swallow) is clocked by fb_half_clk, at most every second VCO cycle. It counts P prescaler cycles from each reload. fb_last marks the last of them and swallow stretches the first prescaler cycle after the reload when B is odd, so P and S always come from the same reload. For B = 5 (P = 2, S = 1) a period is one prescaler cycle of three VCO cycles and one of two.

## Acquisition boost

boost raises the integrating pump four times while the loop acquires. It goes high with the release of hold, stays high while the detector slips cycles, and falls after N = 7 comparison periods in a row that each hold exactly one feedback terminal count (BOOST_CLEAN in pll_dividers). Any later period with none or more than one sets it again. Under reset and hold it is low.

A 2-bit Gray count (fb_gray, 00, 01, 11, 10) steps at every reload of the half-rate counter, on fb_half_clk when fb_count is zero. That edge comes one VCO cycle before the ffb edge, so the only additions near div_fb are a load on fb_half_clk and a decode of fb_count, and none of the full-rate flops. The count crosses into the reference domain through two flops clocked on the falling edge of ref_clk (gray_meta, gray_sync). At each falling edge with ref_en high (every one for I = 1, one in I otherwise) the sample is compared with the one before. A step of exactly one is a clean period, and anything else is a slip.

| Register | Clock | Reset | Function |
|---|---|---|---|
| fb_gray[1:0] | fb_half_clk, enabled at fb_count = 0 | vco_rst_n, 00 | Feedback periods, Gray coded |
| gray_meta[1:0], gray_sync[1:0] | falling ref_clk | ref_rst_n, 00 | Synchroniser |
| gray_last[1:0] | falling ref_clk with ref_en | ref_rst_n, 00 | Sample of the previous comparison |
| clean_count[2:0] | falling ref_clk with ref_en | ref_rst_n, 0 | Clean periods in a row, up to N - 1 |
| settled | falling ref_clk with ref_en | ref_rst_n, 0 | N clean periods seen |

boost is running AND NOT settled. running changes on rising edges of ref_clk and settled on falling ones, so the gate never sees both inputs move at once and can't glitch. While hold is high, clean_count and settled are cleared and gray_last follows the samples, so the first comparison after the release covers one whole period.

We sample on the falling edge because in lock the ffb edge sits within tens of picoseconds of the fref edge, which is a rising edge of ref_clk. A sample taken there would catch the count as it moves and read a false slip now and then. On a falling edge the count has moved about one VCO cycle plus a few gate delays before the nearest fref edge, which leaves at least T_ref / 2 - T_vco - 1 ns of margin in lock. Inside the legal region that is 10 - 5 - 1 = 4 ns in the worst case (REF 50 MHz, VCO 200 MHz, B 4).

A window of 5 or 9 edges reads as clean, because the count has two bits. That needs the VCO at five times its target, which only a stopped REF gives.

A change on the divider pins takes effect at the next terminal count of that divider, or one period later if it comes in the last VCO cycle before that terminal count (for O, the last VCO cycle of a half period). The bench section below gives the reason and the checks (B = 63 to 33 among them).

## Proportional pump legs

The damping falls as the square root of B at a fixed VCO rate, so the proportional pump follows B. It carries 3 + prop_leg quarters of its B = 12 current, through a base and three switched legs of one, two and four quarters in the pump (notes on the charge pump). The code is the first quarter step at or above sqrt(B / 12):

| B | prop_leg | Quarters | Quarters over 4 sqrt(B / 12) |
|---|---|---|---|
| 4 to 6 | 0 | 3 | 1.30 to 1.06 |
| 7 to 12 | 1 | 4 | 1.31 to 1.00 |
| 13 to 18 | 2 | 5 | 1.20 to 1.02 |
| 19 to 27 | 3 | 6 | 1.19 to 1.00 |
| 28 and up | 4 | 7 | 1.15 to 1.01 at B 36 |

So zeta stays between 1.0 and 1.31 times its B = 12 value over the legal region, less what the VCO rate itself does to the loop.

While boost is high the code steps up so that the proportional pump doubles, up to ten quarters (codes 3, 5 and 7 from codes 0, 1 and 2 to 4). Boost multiplies the integrating pump by four, which halves zeta; doubling the proportional pump keeps it, and the boosted loop no longer rings. In the model at tt the lock time over 16 release phases then spreads from 2.040 to 2.198 us, 7.7 %, where without the doubling it spread from 2.345 to 2.833 us, 21 % (make model_phases on the parameter stage of the committed circuit, run px_tt_1v80_27c under build/dev; the figure without the doubling is from the same stage before the clamp's last change).

prop_leg is a register on rising ref_clk edges with ref_rst_n, reset to code 1. boost changes on falling edges, so prop_leg follows it half a reference period later and the two never change together. The legs are static levels for the flow, like hold and boost. pll_logic_tb checks the code after every reset of its 64-code sweep, with boost high or low as it is at that edge, and the bench around the model checks it at every DIV_B code.

## Timing for the flow

| Item | Constraint |
|---|---|
| dividers.fb_half_clk (Q of its flop) | Generated clock from vco_clk, divide by 2 (its shortest period) |
| fb_last, swallow to extra, fb_en | Multicycle, setup 2 vco_clk cycles. tick is low in the cycle in which they change |
| fb_count to fb_count | Single cycle of fb_half_clk, which is at least 2 vco_clk cycles |
| tick, extra, fb_en, fb_half_clk | Single cycle at the VCO's peak frequency |
| div_out counters, out_d into out_flop | Max delay of one period at 340 MHz (2.94 ns). A miss during acquisition only disturbs clkout_q, because every count reaches zero again |
| vco_rst_n to the fb_half_clk flops | Recovery single cycle, no removal check. fb_half_clk is held low by the same reset and first rises two VCO cycles after the release |
| vco_rst_n into vco_ready_sync (ref_clk) | Max delay of one VCO period without clock latency, no hold check |
| div_* pins, rst_n | No input delay. The pins are static and rst_n passes a synchroniser in each domain |
| fb_gray into gray_meta (fb_half_clk to falling ref_clk) | Max delay of one VCO period without clock latency, no hold check. It is a Gray count, so only the skew between its two bits matters |
| boost | Load of 20 fF like hold, no output delay. It is a level that changes at most once a comparison period |

The synthesised netlist is mapped against the tt Liberty without timing-driven sizing. It is a simulation netlist, and the flow builds its own.

## Cosimulation

`make cosim` builds `build/cosim/pll_dividers.so` from the wrapper `rtl/pll_dividers_cosim.v`, which puts all inputs in one vector and all outputs in another.

| Bit | din | Bit | dout |
|---|---|---|---|
| 15:12 | div_o[3:0] | 4 | boost |
| | | 3 | hold |
| 11:6 | div_b[5:0] | 2 | out_d |
| 5:3 | div_i[2:0] | 1 | fb_en |
| 2 | rst_n | 0 | ref_en |
| 1 | ref_clk | | |
| 0 | vco_clk | | |

In the bracketed node lists of the d_cosim instance the first node is the top bit, so the order is

    acosim [o3 o2 o1 o0 b5 b4 b3 b2 b1 b0 i2 i1 i0 rst ref vco] [boost hold out_d fb_en ref_en] dividers
    .model dividers d_cosim simulation="build/cosim/pll_dividers.so" delay=200p

benches/lib/pll_cosim.sp takes boost through the same dac_out bridge (50 ps edges, 200 ps d_cosim delay) to boost_a, and the deck buffers it into the core's BOOST with a buf_2, as it does hold. pll_lock does so. The near-lock decks (pll_ripple, pll_current) tie hold and boost low through their buf_2, because their loop starts near lock and the logic's own hold and boost would disturb it. The overshoot bench ties BOOST high, as in acquisition with the detector slipping, and leaves the gate-level logic's own boost output open. Inside pll_core the BOOST port is not wired yet. As a parse check, the pll_lock deck that `signoff sim signoff/pitro.toml pll_lock --corner tt_1v80_27c --out build/signoff/parse_check` assembled was stopped after its operating point, and a copy with `tran 50p 20n` (build/parse) ran in ngspice with no error (schematic, tt). Under reset hold read 1.80 V and BOOST 0 V at the core.

The d_cosim delay plus the DAC bridge's rise time must stay between about 0.1 ns and 0.6 ns. Below that, an enable can reach the clock gate before its latch has closed, and above it the enable can miss the next rising edge at 600 MHz (half period 0.83 ns). ref_en, fb_en and out_d must then pass the kit cells of the table above, as in pll_logic. Verilator starts every flop at zero and sees no reset edge when rst_n is already low at time zero. The counters are reset at the first clock edge of their domain, and hold is stored inverted so that it reads high from the start.

## Gate-level netlist

`make gatelevel` synthesises pll_logic with Yosys to sky130_fd_sc_hd (tt_025C_1v80 Liberty) and writes `build/logic/pll_logic_gl.sp` through `rtl/pll_logic_gl.tcl`, which connects every kit cell by pin name from the kit's own `.subckt` lines. The file carries a copy of each kit cell it uses after the subcircuit, because sign-off adds only the cells that a deck places by name. The distinct cells are listed in `build/logic/pll_logic_cells.txt` (30 types, 132 instances with the boost logic at N = 7; it was 95 before). The port order is

    .subckt pll_logic VDDD VSS ref_clk vco_clk rst_n div_i_2 div_i_1 div_i_0
    + div_b_5 div_b_4 div_b_3 div_b_2 div_b_1 div_b_0 div_o_3 div_o_2 div_o_1 div_o_0
    + fref ffb clkout_q hold boost

VPWR and VPB connect to VDDD, VGND and VNB to VSS. Register outputs keep their RTL names with the hierarchy flattened (for example `dividers_fb_count_3`, `dividers_tick`, `dividers_out_d`), so a bench can set them with `.ic`. The other nets are numbered.

The same script writes `build/logic/pll_logic_vco_gl.sp`, the VCO clock domain alone, for the overshoot bench. It holds the cells that the outputs ffb and clkout_q and the Gray count reach backwards, cut from the same synthesis with the same instance labels and net names: the domain's reset synchroniser, the prescaler, the half-rate counter, the Gray count, the output divider, fb_gate and out_flop (78 of the 132 instances). The script stops if the cut reaches any input other than vco_clk, rst_n and the B and O pins, so the domain can't quietly grow a path from the reference side. With REF held low in that bench, the reference domain never switches, and in ngspice it still cost about 40 % of the run, because every transistor is evaluated at every step. Its only loads on the VCO domain are the data inputs of two synchroniser flops (on vco_rst_n and the Gray count), neither on a full-rate path. At tt the overshoot bench gave the same figures with either netlist (858.5 MHz peak, 41.6 and 103.2 ps slews, no lost edge) in 460 instead of 790 CPU seconds (runs ov_vco_tt and base_over_tt under build/dev, 2026-12-24).

    .subckt pll_logic_vco VDDD VSS vco_clk rst_n div_b_5 div_b_4 div_b_3 div_b_2 div_b_1 div_b_0
    + div_o_3 div_o_2 div_o_1 div_o_0 ffb clkout_q

## Stock flow

`make flow` (or the logic_flow bench) runs `flow/logic_flow.tcl`, which takes pll_logic from the RTL through the stock OpenROAD flow scripts on sky130hd. It writes `config.mk` and one SDC for each Liberty corner into `build/flow/pll_logic`, runs `make -f $FLOW_HOME/Makefile` there, and then times the final database once for each corner, with only that corner's Liberty loaded and the flow's extracted SPEF. `measure/flow.tcl` reads the figures from the router's log and DRC report and from the two timing logs.

| Setting | Value |
|---|---|
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| Derate | set_timing_derate -early 0.95 -late 1.05 |
| HOLD_SLACK_MARGIN | 0.05 ns |
| SYNTH_ARGS | -noabc |
| DONT_USE_CELLS | the platform's list and every flop with a set pin (dfstp, dfsbp, dfbbp, dfbbn) |
| DIE_AREA, CORE_AREA | 80 x 80 um, core 70 x 70 um |
| OR_SEED, NUM_CORES | 7, 2 |

The clocks come from `flow/clocks.tcl`. vco_clk runs at the VCO's peak from the overshoot bench, and its port gets the measured 20-80 % rise at the clkbuf output, because the stock flow would otherwise time an ideal edge. The peaks and slews are those of `signoff sim signoff/pitro.toml overshoot` at ss_1v62_m40c and ff_1v98_125c (run folders p_over_ss and p_over_ff of 2026-12-23).

| Liberty corner | VCO peak from | vco_clk | Period | Slew |
|---|---|---|---|---|
| slow (ss_100C_1v60) | ss_1v62_m40c | 584.8 MHz | 1.710 ns | 160.8 ps |
| fast (ff_n40C_1v95) | ff_1v98_125c | 1207.5 MHz | 0.828 ns | 96.4 ps |
| both | | ref_clk 50 MHz | 20 ns | 200 ps |

One flow session reads one SDC, and a clock has the same period at every corner of the session. We therefore let the flow place, build the clock tree and repair against the slow corner's period, which binds setup, and repair hold at both corners. The figures then come from two separate sessions on `6_final.odb`, each with its own corner's period and slew. This also avoids a trap of the two-corner session, in which the generated clock fb_half_clk takes the slow corner's latency at the fast corner too.

Results of `signoff sim signoff/pitro.toml logic_flow --corner tt_1v80_27c --out build/signoff/logic_flow` (the corner is only nominal, the bench has no_corners). `make flow` gave the same figures.

| Figure | Value |
|---|---|
| route_violations (router DRC and antenna nets) | 0 |
| setup_slack_slow_ns (tick to extra) | 0.219 |
| hold_slack_slow_ns (removal at ref_en) | 0.075 |
| setup_slack_fast_ns | 0.383 |
| hold_slack_fast_ns | 0.063 |

With the boost logic, `make flow` gave 0 route violations, setup slack of 0.246 ns (slow) and 0.391 ns (fast), and hold slack of 0.313 ns and 0.150 ns. The Gray count crossing and the falling-edge flops appear in the timing reports under the constraints above, and the 5 outputs without an output delay are the level and clock outputs that had none before, boost among them.

Before the boost, the routed block had 105 cells after synthesis and 1944 um2 of cells after repair (41 % of the core). The flow took 75 to 88 s of wall time on 2 cores, and the whole bench 71 to 84 s. At the slow corner the output divider has 0.71 ns of slack against its 2.94 ns, and the half-rate counter 0.44 ns against 3.42 ns.

## Verification

`make logic_test` runs the testbench `tests/logic/pll_logic_tb.sv` with Icarus on the RTL and on the synthesised Verilog netlist, both with the kit's functional cell models. It counts input clock cycles between output edges and exits nonzero on any error. It covers I = 1 B = 12 O = 2, I = 3 B = 5 O = 6, B codes below 4, the largest and smallest codes, all 64 B codes with I and O codes stepping alongside, a change of B, I and O on the fly, hold and boost in and out of reset, the width of every ffb pulse, and a boost sequence. With REF at 25 MHz and the VCO at 12 times it, boost is high as hold falls and low 7 REF cycles later. B = 13 raises it within 9 REF cycles and B = 12 drops it again after 7 (RTL and netlist alike in the run of this change).

`make logic_reset` and the logic_reset bench run the reset test `tests/logic/pll_logic_reset_tb.sv` in Icarus on the RTL, with the kit's functional cell models. Five copies of pll_logic start from power-up with every flop unknown, and rst_n goes from unknown to low, because in RTL an asynchronous reset acts only on an edge. REF runs at 50 MHz and the VCO at 600 MHz, reset is held for 120 ns, and the logic then runs for 800 ns.

| Case | Clocks | I, B, O |
|---|---|---|
| running | Both run. Reset comes in a low phase of ref_clk, and again later while the logic runs | 1, 12, 2 |
| running_ref_high | Both run. Reset comes in a high phase of ref_clk, and again later | 3, 13, 6 |
| vco_waits_low | vco_clk held low until 57 ns into reset | 1, 12, 2 |
| vco_waits_high | vco_clk held high until 57 ns into reset | 1, 5, 6 |
| vco_after_release | vco_clk held low until 42 ns after the release | 1, 12, 2 |

From the first assertion on, all four outputs are checked 50 ps after every edge of either clock, at each release and at the end of the case. An output found unknown outside its window counts once for its case. The test lists each one with its time and check point and prints `unknown_outputs`. Each window closes after one clock edge, and the check at the end of a case has none.

| Output | May be unknown until | Because |
|---|---|---|
| fref | the first falling edge of ref_clk after reset asserts | the clock gate's latch opens only while its clock is low |
| ffb | the first falling edge of vco_clk after reset asserts | the same, in fb_gate |
| clkout_q | the first rising edge of vco_clk after reset asserts | out_flop has no reset and then loads the reset out_d |
| hold | never | it is set asynchronously |
| boost | never | it is hold's running gated by settled, both reset |

So while the ring has not started, clkout_q stays unknown, and so does ffb if vco_clk waits high. hold keeps the PFD cleared meanwhile, and it can't fall before vco_clk has run. The test prints no figure and exits nonzero if compilation or simulation fails, if a case does not finish, if hold is not high in reset and low at the end, or if an output does not pulse after the release.

The test also fails a case in which boost is not low in reset. `make logic_reset` with the boost logic gave unknown_outputs = 0 over the five cases, boost included. Before the boost, `signoff sim signoff/pitro.toml logic_reset --corner tt_1v80_27c --out build/signoff/logic_reset` gave unknown_outputs = 0. The planted fault `tests/faults/out_last_no_reset.patch` leaves out_last out of its reset. Applied to a scratch copy of the project and rebuilt with `make cosim gatelevel`, it gave unknown_outputs = 5 (clkout_q in every case), while the clean copy gave 0. Leaving out the reset of any one of out_d, out_count, fb_en, fb_count, tick, ref_en or running was also counted in all five cases, in a trial outside the repository.

The gate-level subcircuit was also simulated in ngspice from reset with the kit's cells and models, driven by an ideal VCO clock with 60 ps edges, and with 5 fF on ffb and 10 fF on clkout_q. Periods are taken between interpolated crossings at 0.9 V.

| Run | Corner | VCO clock | B, O | ffb period | ffb width | clkout_q period |
|---|---|---|---|---|---|---|
| Icarus, RTL and netlist | | | all codes | exact | one high phase | exact |
| d_cosim | | 300 MHz | 12, 2 | 12.00 cycles | 3.33 ns | 2.00 cycles (out_d) |
| Gate level | tt 1.8 V 27 C | 300 MHz | 12, 2 | 12.00 cycles | 1658 ps | 2.00 cycles |
| Gate level | tt 1.8 V 27 C | 600 MHz | 12, 2 | 12.00 cycles | 825 ps | 2.00 cycles |
| Gate level | ss 1.62 V -40 C | 600 MHz | 12, 2 | 12.00 cycles | 809 ps | 2.00 cycles |
| Gate level | ss 1.62 V -40 C | 800 MHz | 12, 2 | 12.00 cycles | 601 ps | 2.00 cycles |
| Gate level | ss 1.62 V -40 C | 1 GHz | 12, 2 | 12.00 cycles | 476 ps | 2.00 cycles |
| Gate level | ss 1.62 V -40 C | 600 MHz | 13, 6 | 13.00 cycles | 809 ps | 6.00 cycles, 3.01 low |
| Gate level | ss 1.62 V -40 C | 1 GHz | 13, 6 | 13.00 cycles | 476 ps | 6.00 cycles, 3.01 low |

In the d_cosim run ref_en stayed high (I = 1) and hold was released at 202 ns. Note that the ffb pulse is the high phase of vco_clk less the clock gate's own skew, about 25 ps narrower at 1 GHz. The gate-level runs take 6 to 9 minutes of CPU each for 120 to 220 ns, so a bench should start near its operating point.

## Bench around the model

`tests/logic/logic_bench.sv` drives the macro's pins of `pitro_model_top`, so the product pll_logic runs inside the real-number loop model with the typical parameters of `tests/cases/model_params_tt.txt`. `tests/logic/logic_bench.tcl` compiles it with Icarus and the kit's functional cell models, runs it, and prints one line for each failed check and then `failures = N`. It exits nonzero and prints no count if compilation or the run fails, if the bench does not reach its end, or if the log holds a line it can't read. `make logic_bench` runs it into `build/logic/bench`, and the command bench logic_bench gives the figure of the logic_bench row. It runs on one thread.

Every REF edge, divider change and window is placed by the bench at a fixed time or after a fixed count of edges, with no random input. We take lock as a window of 8 comparison cycles in which the mean Fout between clkout rises is within 0.1 % of (Fref / I) x B / O, every ffb edge is within 1 ns of the nearest fref edge, and ffb gives 7 to 9 edges. Each lock check must find such a window within 160 comparison cycles and a second one over the 16 cycles after it.

| Case | Setting | Checks |
|---|---|---|
| First reset | rst_n low for 25 REF cycles at 25 MHz | hold high 1 ns after rst_n falls and for the whole reset, no fref, ffb or clkout rise after the first 50 ns, the VCO running below 200 MHz, VCTRL and VBP moving less than 10 mV over the second half, hold low within 8 REF cycles of release, then lock |
| DIV_O codes 0 to 15 | Fref 25 MHz, I 1, B 12 | three clkout periods of O vco_clk edges, each high for O / 2 |
| DIV_I codes 0 to 7 | Fref 48 MHz, B = 6 I, so the VCO stays at 288 MHz | three fref periods of I REF edges |
| DIV_B codes 0 to 63 | I 1, comparison at 270 MHz / B held within 10 to 50 MHz | three ffb periods of B vco_clk edges (4 for codes 0 to 3) |
| Change points | Fref 40 MHz, I 2. B between 11 and 16, O between 6 and 10, I between 2 and 3, each changed in every cycle of the period in turn, both ways | every period around each change |
| Lock | seven settings, each from an 8-cycle reset | lock as above |
| Changes while locked | Fref 40 MHz, I 2, B 11, O 6, then B to 16, O to 10 and I to 3 | every period around each change, then lock |
| Reset while locked | rst_n low for 25 REF cycles at the last setting | as for the first reset |
| REF stop | REF held low for 2 us from a falling edge, no reset | hold stays low, then lock |
| Unknown outputs | from the first lock to the end | no X or Z on clkout, fref, ffb, vco_clk or hold |

The loop stays closed through the code sweeps. Their counts are taken in edges of the clock that the divider counts, so they are exact whether or not the loop has settled after a step, and we don't wait for it. The first two output periods after a step are skipped, because a code that changes after a reload takes effect one period later. Most steps land at a legal point, but DIV_B codes 35 to 63 run the VCO at 350 to 630 MHz, above the legal region (the model's peak is 732 MHz), and DIV_I codes 5 to 7 put the comparison at 8.0, 6.9 and 6.0 MHz.

A change of a divider pin must end the period in progress with the old ratio, and every later period must have the new one, with no edge lost or added. The exception is a change that comes after the divider has reloaded for its next period, which takes effect one period later. div_fb reloads one VCO cycle before its ffb edge, and clkout follows its counter by one VCO cycle, so for B and O this is a change in the last VCO cycle of the period (of the half period for O). For O = 2 every change falls in that window. div_ref reloads at the fref edge itself, so I has no such window. The change-point case expects exactly this, and each change is made a quarter VCO period after a vco_clk edge (half a REF high phase after a REF edge for I) so that no flop samples the pins in the same time step. The changes while locked are made in the middle of a period.

The bench also checks the boost. It rebuilds the logic's windows from what it sees (the falling edges of ref_clk, and the VCO edge before each ffb edge, where the count steps) while I = 1, and judges boost only there.

| Check | Rule |
|---|---|
| Reset | boost low 1 ns into reset and through it, high as hold falls |
| Release | every fall of boost follows at least N clean windows, the last window excepted because the logic has not seen it yet |
| Slips | a window with other than one count step (modulo 4) is followed by boost high within two windows |
| Lock | boost low from 16 comparison cycles after lock and no edge over the next 16, in every lock check |
| REF stop | boost rises again after REF returns, and falls before the relock |

`make logic_bench` with N = 7 and the planned loop of `tests/cases/model_params_tt.txt` (model notes) ran 230 checks with none failed. boost rose 30 times in the run and 10 falls were judged. In the first lock it fell 0.78 us after hold (the loop locked within 56 comparison cycles), and after the REF stop it rose once and fell before the relock. The lock table below is from the earlier run with the built loop.

Results of `signoff sim signoff/pitro.toml logic_bench --corner tt_1v80_27c` (folder build/signoff/lb_tt4), with the model's replica-buffer VBP node that was then its default: 209 checks ran and none failed, so the row reads 0. With the linear VBP node, the model's default since, the CI run of 2026-12-23 also gave 0 failures of 209; the lock times below are from lb_tt4. The run took 33 s of CPU. The sweeps gave the exact ratio at every code. At the change points the new ratio came one period late exactly where expected, for B in cycle 10 (11 to 16) and cycle 15 (16 to 11) and for O in cycle 2 (6 to 10) and cycle 4 (10 to 6). Lock times and the windows after lock:

| Setting | Lock within (cycles) | Fout error (ppm) | Worst phase error (ps) |
|---|---|---|---|
| Fref 25 MHz, I 1, B 12, O 2, from the first reset | 40 | -2.6 | 4.1 |
| Fref 10 MHz, I 1, B 34, O 2 | 24 | -0.1 | 4.1 |
| Fref 50 MHz, I 2, B 12, O 2 | 32 | -18.0 | 7.0 |
| Fref 50 MHz, I 1, B 4, O 2 | 48 | +51.7 | 31.7 |
| Fref 50 MHz, I 1, B 6, O 30 | 48 | -81.4 | 16.5 |
| Fref 40 MHz, I 4, B 20, O 4 | 24 | -0.2 | 4.1 |
| Fref 30 MHz, I 1, B 11, O 6 | 40 | -12.5 | 4.0 |
| Fref 40 MHz, I 2, B 11, O 6 | 32 | -15.8 | 5.9 |
| After B 11 to 16 | 24 | -0.8 | 4.1 |
| After O 6 to 10 | 8 | 0.0 | 4.1 |
| After I 2 to 3 | 16 | -7.2 | 4.1 |
| After reset while locked | 24 | -3.9 | 4.1 |
| After REF stop, Fref 25 MHz, I 1, B 12, O 2 | 72 | -27.4 | 16.4 |

In both resets hold fell 4 REF cycles after rst_n rose, and the preset held VCTRL at 1.200 V with the VCO at 134.6 and 135.4 MHz. While REF was stopped, DN stayed on and VCTRL rose past 1.2 V, where the model's ring stops, so only one ffb edge came. VCTRL was at 1.455 V when REF returned, and the loop relocked within 72 comparison cycles (2.9 us).

## Design failures

- The first boost checks of the bench counted ffb edges between fref falling edges and failed the release rule once ("boost fell after 0 clean windows"). During acquisition ffb edges come anywhere, and the count steps one VCO cycle before its ffb edge, so an edge near a window boundary lands in another window for the logic than for the bench. The bench now places each count step on the VCO edge before its ffb edge and lags one window, as the logic's synchroniser does.
- The slip check then failed where I went from 8 to 1 in the code sweep, because the reference divider finished its long period first and the logic compared nothing meanwhile. The bench restarts its windows after a REF cycle without an fref pulse.
- After the REF stop the first window held 21 edges, which the 2-bit count reads as one, so boost rose one window later than the bench expected. The bench now takes a slip modulo 4, as the logic can.

- The first div_fb clocked its counter from vco_clk with a duplicate of tick as the enable. Yosys merged the duplicate into tick, and abc shared the AND of fb_en with the counter's next-state logic, which left two gates and a heavy load on the full-rate path into fb_en. We now clock the counter from fb_half_clk, a flop copy of tick, so the full-rate flops see only a NOR and two ANDs.
- In the next version swallow stretched the prescaler cycle that ends the period. That cycle belongs to the following period, so after a change of B one period came out as 2 P(new) + S(old). The change check of the testbench showed 4, 32, 33 for a change from 4 to 33. swallow now stretches the first prescaler cycle after the reload.
- hold read low until the first REF edge in Verilator when rst_n was low from time zero, because no reset edge is seen. It is now stored inverted.
- The first gate-level ngspice run used a 5 ps step in `tran`, which ngspice also takes as the largest time step, and covered about 8 ns of simulated time a minute. With 20 ps (10 ps at 1 GHz) the crossings are still interpolated and it covers about 45 ns a minute.
- The first reset test counted every output of every case as unknown. In Icarus, `$isunknown` of a function call returns 1 whatever the value, so the value now goes through a variable first.
- In the first flow run the counters' set bits (reset value 1) were mapped to dfstp_1, whose rising clock-to-Q is 1.23 ns in the slow Liberty, and the output divider missed by 0.58 ns. With dfstp on the dont-use list synthesis took dfbbp_1 (1.06 ns). Every flop with a set pin is now left out, so the set bits are kept inverted in dfrtp cells.
- With dfrtp cells the output divider still missed the slow corner's VCO peak by 0.31 ns (out_count[0] to out_count[3], a clock-to-Q of 0.87 ns and three gates), and repair_timing stopped at -0.33 ns. Its paths are now held to the lock period, as the timing table above allows.
- The first flow run also reported removal misses of 1.18 ns from vco_rst_n to the half-rate counter at the fast corner, where the two-corner session gave fb_half_clk the slow corner's latency. That removal check has no real clock edge, because fb_half_clk is held low by the same reset, so it is a hold false path now, and the figures come from one-corner sessions.
