* PITRO whole circuit with the gate-level logic, started near lock
* Used by the near-lock benches. The deck supplies vdda, vddd and vload.

.include $ROOT/circuits/vco.sp
.include $ROOT/circuits/pll_core.sp

* reference through 50 ohm with 200 ps edges
Vref ref_source 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)
Rref ref_source ref 50

* reset held through the search, released at 10 ns in the measured run
Vrst rst_n 0 pwl(0 0 10n 0 10.2n {vddd * (1 - search)})
Vhigh tie_high 0 {vddd}
Vlow tie_low 0 0

Xcore vdda vddd 0 ref refclk vcoclk fref_g ffb_g hold outq clkout pll_core

* I = 1, B = 12, O = 2
Xlogic vddd 0 refclk vcoclk rst_n tie_low tie_low tie_low
+ tie_low tie_low tie_high tie_high tie_low tie_low tie_low tie_low tie_low tie_high
+ fref_g ffb_g outq hold pll_logic

* start fixture: a kit transmission gate holds VCTRL at the searched value
* until hold has fallen, then opens for good
Vforce force 0 {vctrl_start}
Vgate gate 0 pwl(0 {vddd} 300n {vddd} 300.2n {vddd * search})
Vgateb gateb 0 pwl(0 0 300n 0 300.2n {vddd * (1 - search)})
Xforce_n force gate xcore.vctrl 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xforce_p force gateb xcore.vctrl vdda sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output load on its own supply, outside the macro's current
Xload clkout 0 0 vload vload load_out sky130_fd_sc_hd__clkbuf_16
Cload clkout 0 50f
