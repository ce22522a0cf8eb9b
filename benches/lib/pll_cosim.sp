* PITRO whole circuit with the dividers cosimulated behind their kit edge cells
* The deck supplies vdda, vddd and vload, drives ref and rst_n, and buffers hold, boost
* and the proportional pump's legs leg0 to leg2.

.include $ROOT/circuits/vco.sp
.include $ROOT/circuits/pll_core.sp

Vhigh tie_high 0 {vddd}
Vlow tie_low 0 0

Xcore vdda vddd 0 ref refclk vcoclk fref_g ffb_g hold boost leg0 leg1 leg2 outq clkout pll_core

* divider logic in Verilator behind the kit cells it really drives; event
* nodes carry a d_ prefix, because one that shares an analog node name shorts it
* din = {div_o[3:0], div_b[5:0], div_i[2:0], rst_n, ref_clk, vco_clk} and
* dout = {prop_leg[2:0], boost, hold, out_d, fb_en, ref_en}, top bit first
Abridge_in [tie_low tie_low tie_low tie_high  tie_low tie_low tie_high tie_high tie_low tie_low
+ tie_low tie_low tie_low  rst_n refclk vcoclk]
+ [d_o3 d_o2 d_o1 d_o0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_i2 d_i1 d_i0 d_rst d_ref d_vco] adc_in
.model adc_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
Acosim [d_o3 d_o2 d_o1 d_o0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_i2 d_i1 d_i0 d_rst d_ref d_vco]
+ [d_leg2 d_leg1 d_leg0 d_boost d_hold d_out d_fb_en d_ref_en] dividers
.model dividers d_cosim simulation="$ROOT/build/cosim/pll_dividers.so" delay=200p
Abridge_out [d_leg2 d_leg1 d_leg0 d_boost d_hold d_out d_fb_en d_ref_en]
+ [leg2_a leg1_a leg0_a boost_a hold_a out_d_a fb_en_a ref_en_a] dac_out
.model dac_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p input_load=1f

* edge cells, the only sources of timed edges
Xref_gate refclk ref_en_a 0 0 vddd vddd fref_g sky130_fd_sc_hd__dlclkp_1
Xfb_gate vcoclk fb_en_a 0 0 vddd vddd ffb_g sky130_fd_sc_hd__dlclkp_1
Xout_flop vcoclk out_d_a 0 0 vddd vddd outq sky130_fd_sc_hd__dfxtp_4

* output load on its own supply, outside the macro
Xload clkout 0 0 vload vload load_out sky130_fd_sc_hd__clkbuf_16
Cload clkout 0 50f

