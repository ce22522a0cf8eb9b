# pll_logic constraints for one Liberty corner. flow/logic_flow.tcl writes the clock
# figures of that corner (vco_period_ns, vco_slew_ns, ref_period_ns, ref_slew_ns and
# lock_period_ns) ahead of this text.
current_design pll_logic

# Clocks
# The stock flow assumes ideal clock edges, so each clock port gets the edge
# measured at its driver.
create_clock -name vco_clk -period $vco_period_ns [get_ports vco_clk]
create_clock -name ref_clk -period $ref_period_ns [get_ports ref_clk]
set_input_transition $vco_slew_ns [get_ports vco_clk]
set_input_transition $ref_slew_ns [get_ports ref_clk]

# Half-rate counter clock
# fb_half_clk lasts two or three VCO cycles, so it is divided by 2, its shortest period.
set half_clk_pin [get_pins -quiet {dividers.fb_half_clk$_DFF_PN0_/Q}]
if {[llength $half_clk_pin] != 1} {
    error "no register for dividers.fb_half_clk"
}
create_generated_clock -name fb_half_clk -source [get_ports vco_clk] -divide_by 2 $half_clk_pin

# fb_last and swallow change while tick is low, and extra and fb_en read them only
# together with tick, so these paths have two VCO cycles.
set_multicycle_path -setup 2 -from [get_clocks fb_half_clk] -to [get_clocks vco_clk]
set_multicycle_path -hold 1 -from [get_clocks fb_half_clk] -to [get_clocks vco_clk]

# The only vco_clk to fb_half_clk paths are vco_rst_n into the counter's reset pins.
# fb_half_clk is held low by the same reset and rises two VCO cycles after the
# release at the earliest, so there is no removal check at the release edge.
set_false_path -hold -from [get_clocks vco_clk] -to [get_clocks fb_half_clk]

# Output divider
# div_out has to count right only in lock, where the VCO runs at 340 MHz at most. A
# miss while the loop acquires only disturbs clkout_q for a while, because every
# count reaches zero again, so its paths are held to the lock period.
set out_registers {}
foreach register [all_registers -cells] {
    if {[string match {dividers.out_*} [get_full_name $register]]} {
        lappend out_registers $register
    }
}
if {[llength $out_registers] == 0} {
    error "no registers of dividers.out_*"
}
set_max_delay $lock_period_ns -from $out_registers -to [concat $out_registers [get_cells out_flop]]

# Reset crossing
# vco_rst_n enters the ref_clk domain through the two flops of vco_ready_sync. Its
# data path is held to one VCO period, and the clocks are unrelated for hold.
set_max_delay $vco_period_ns -ignore_clock_latency -from [get_clocks vco_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks vco_clk] -to [get_clocks ref_clk]

# Feedback count crossing
# fb_gray enters the ref_clk domain through the two falling-edge flops of gray_meta and
# gray_sync. It is a Gray count, so its two bits only need to arrive within one VCO
# period of each other.
set_max_delay $vco_period_ns -ignore_clock_latency -from [get_clocks fb_half_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_half_clk] -to [get_clocks ref_clk]

# Ports
# The divider pins are static and rst_n is asynchronous, with a synchroniser in each
# domain, so they have no input delay. The outputs drive the buf_2, clkbuf_8 and
# analog inputs of pll_core with their wiring. boost switches the integrating pump's
# boost leg, a static level that changes at most once a comparison period, so like
# hold it has a load and no output delay. prop_leg follows the static B pins.
set_load 0.007 [get_ports {fref ffb}]
set_load 0.009 [get_ports clkout_q]
set_load 0.020 [get_ports {hold boost prop_leg*}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
