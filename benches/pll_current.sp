PITRO locked supply current with the dividers on transistors, output load on its own supply

* supplies; the gate-level dividers have their own source so that they can
* stay unpowered until the loop has locked
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vload vload 0 {vddd}
Vlogic vlogic 0 pwl(0 0 2.4u 0 2.45u {vddd})

* The cosimulated dividers run the loop. The synthesised dividers run beside
* them from the same VCO and reference clocks, with their edge outputs on the
* same buffer loads, so their current is the macro's divider current. They are
* powered and reset only once the loop has locked, because every 100 ns of
* gate-level logic costs minutes of CPU.
.include $ROOT/benches/lib/pll_cosim.sp

Vrst_logic rst_logic 0 pwl(0 0 2.5u 0 2.5002u {vddd})
Xlogic vlogic 0 refclk vcoclk rst_logic tie_low tie_low tie_low
+ tie_low tie_low tie_high tie_high tie_low tie_low tie_low tie_low tie_low tie_high
+ fref_gl ffb_gl outq_gl hold_gl pll_logic
Xfref_load fref_gl 0 0 vlogic vlogic fref_load sky130_fd_sc_hd__buf_2
Xffb_load ffb_gl 0 0 vlogic vlogic ffb_load sky130_fd_sc_hd__buf_2
Xoutq_load outq_gl 0 0 vlogic vlogic outq_load sky130_fd_sc_hd__clkbuf_8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.fref xcore.ffb clkout vdda#branch vddd#branch vlogic#branch
tran 50p 3.3u 2.7u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)
let idd = i(vdda) + i(vddd) + i(vlogic)
wrdata pll_current.txt fref ffb clkout idd
.endc
.end
