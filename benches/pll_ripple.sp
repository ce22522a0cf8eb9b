PITRO locked output period with 20 mV peak 5 MHz ripple on VDDA and VDDD, gate-level logic

.param search=1 vctrl_start={vdd - 0.9}

* supplies with ripple, load supply clean
Vdda vdda 0 sin({vdd} 0.02 5meg)
Vddd vddd 0 sin({vddd} 0.02 5meg)
Vload vload 0 {vddd}

.include $ROOT/benches/lib/pll_gatelevel.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp

* control voltage of a 300 MHz VCO, found by secant steps on short runs with
* the loop held in reset and VCTRL forced
source $ROOT/benches/lib/search_300.ctl

* measured run from the found control voltage
alterparam search=0
alterparam vctrl_start=$found
reset
save xcore.fref xcore.ffb clkout
tran 5p 3u 1.2u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)
wrdata pll_ripple.txt fref ffb clkout
echo "vctrl_start_v = $found"
.endc
.end
