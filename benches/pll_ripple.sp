PITRO locked output period with 20 mV peak 5 MHz ripple on VDDA and VDDD

* supplies with ripple, load supply clean
Vdda vdda 0 sin({vdd} 0.02 5meg)
Vddd vddd 0 sin({vddd} 0.02 5meg)
Vload vload 0 {vddd}

* The loop locks from reset, as in pll_lock, and the period is read over the
* last 1.5 us, about eight ripple cycles.
.include $ROOT/benches/lib/pll_cosim.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.fref xcore.ffb clkout
tran 20p 4.5u 2.9u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)
wrdata pll_ripple.txt fref ffb clkout
.endc
.end
