PITRO locked output period with 20 mV peak 5 MHz ripple on VDDA and VDDD

* supplies with ripple, load supply clean
Vdda vdda 0 sin({vdd} 0.02 5meg)
Vddd vddd 0 sin({vddd} 0.02 5meg)
Vload vload 0 {vddd}

.include $ROOT/benches/lib/pll_cosim.sp
.include $ROOT/benches/lib/near_lock.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.fref xcore.ffb clkout xcore.vctrl
tran 20p 1.0u 0.1u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)
let vctrl = v(xcore.vctrl)
wrdata pll_ripple.txt fref ffb clkout vctrl
.endc
.end
