PITRO whole circuit from reset, cosimulated dividers, Fref 25 MHz I 1 B 12 O 2

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vload vload 0 {vddd}

.include $ROOT/benches/lib/pll_cosim.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.fref xcore.ffb clkout vcoclk xcore.vctrl xcore.vbp
tran 50p 4u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)

let vctrl = v(xcore.vctrl)
let vbp = v(xcore.vbp)
wrdata pll_lock.txt fref ffb clkout vcoclk vctrl vbp
.endc
.end
