PITRO locked supply current with the gate-level logic, output load on its own supply

.param search=1 vctrl_start={vdd - 0.9}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vload vload 0 {vddd}

.include $ROOT/benches/lib/pll_gatelevel.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
source $ROOT/benches/lib/search_300.ctl

* measured run from the found control voltage
alterparam search=0
alterparam vctrl_start=$found
reset
save xcore.fref xcore.ffb clkout vdda#branch vddd#branch
tran 10p 2u 1.2u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)
let idd = i(vdda) + i(vddd)
wrdata pll_current.txt fref ffb clkout idd
echo "vctrl_start_v = $found"
.endc
.end
