PITRO locked supply current, analog core and kit cells, started near lock

* supplies, output load on its own supply outside the macro
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vload vload 0 {vddd}

.include $ROOT/benches/lib/pll_cosim.sp
.include $ROOT/benches/lib/near_lock.sp

* The divider counters run in cosimulation here and draw nothing. The logic
* deck that follows runs them on transistors from the VCO and reference
* waveforms of the last 50 ns, and its current is added.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.fref xcore.ffb clkout xcore.vcod ref vdda#branch vddd#branch
tran 50p 1.4u 0.1u
let fref = v(xcore.fref)
let ffb = v(xcore.ffb)
let vcod = v(xcore.vcod)
let idd = i(vdda) + i(vddd)
wrdata pll_current.txt fref ffb clkout idd vcod ref
.endc
.end
