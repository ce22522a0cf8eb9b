loop_cap_ac: C1 and C2 of the loop capacitor at 1 MHz
Vdda VDDA 0 {vdd}
Vc1 VC1 0 dc 1.0 ac 1
Vb1 VB1 0 dc 1.0
Xc1 VDDA VC1 VB1 loop_cap
Vc2 VC2 0 dc 1.0
Vb2 VB2 0 dc 1.0 ac 1
Xc2 VDDA VC2 VB2 loop_cap

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1_f = mag(i(vc1))/(2*pi*1e6)
let c2_f = mag(i(vb2))/(2*pi*1e6)
print c1_f
print c2_f
.endc
.end
