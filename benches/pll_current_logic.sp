PITRO divider logic on transistors, clocked by the locked loop's own VCO and reference

* The logic and the VCO clock buffer that drives its clock pins are counted.
* The reference receiver and the core's buffers on the logic's outputs are
* counted in the whole-circuit run, so they sit on the uncounted supply here.
Vlogic vlogic 0 {vddd}
Vother vother 0 {vddd}
Vhigh tie_high 0 {vddd}
Vlow tie_low 0 0

* d2s output and REF pin of the locked whole circuit, written by benches/near_lock.tcl
.include replay.sp

Xclkbuf vcod 0 0 vlogic vlogic vcoclk sky130_fd_sc_hd__clkbuf_4
Xrefrx ref 0 0 vother vother refclk sky130_fd_sc_hd__clkbuf_4
Cw_vcoclk vcoclk 0 15f

* gate-level logic, I 1, B 12, O 2, reset released at 2 ns
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {vddd})
Xlogic vlogic 0 refclk vcoclk rst_n tie_low tie_low tie_low
+ tie_low tie_low tie_high tie_high tie_low tie_low tie_low tie_low tie_low tie_high
+ fref ffb outq hold boost leg2 leg1 leg0 pll_logic

* the core's buffers on the logic's outputs
Xfrefbuf fref 0 0 vother vother fref_buf sky130_fd_sc_hd__buf_2
Xffbbuf ffb 0 0 vother vother ffb_buf sky130_fd_sc_hd__buf_2
Xoutbuf outq 0 0 vother vother clkout sky130_fd_sc_hd__clkbuf_8
Cw_fref fref 0 5f
Cw_ffb ffb 0 5f
Cload clkout 0 50f

* The VCO domain is out of reset after two VCO edges and its dividers run
* from about 8 ns, so the current is taken from 10 ns over one reference
* period, which holds one whole feedback division. The reference domain
* needs three REF edges and stays in reset, and its share at 25 MHz is small.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ffb outq vlogic#branch
tran 50p 50n 10n
let idd = i(vlogic)
wrdata pll_current_logic.txt ffb outq idd
.endc
.end
