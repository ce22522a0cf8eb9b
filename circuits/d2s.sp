* PITRO differential to CMOS converter

.subckt d2s VDDA VSS INP INN VBN OUT

* input pair on a delay-cell tail
Xtail_a TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same tail as the delay cell
Xtail_b TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second half of the tail
Xin_p DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switches fully on the ring swing
Xin_n DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xin_p
Xdio_n DN DN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode load
Xdio_p DP DP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xdio_n

* output mirrors, push from DP and pull from DN through a ground mirror
Xpush X DP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the branch current into X
Xcopy NM DN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xpush
Xnm_dio NM NM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ground mirror master
Xpull X NM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xnm_dio

* inverter pair
Xinv1_p Y X VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ first inverter
Xinv1_n Y X VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
Xinv2_p OUT Y VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the clock buffer
Xinv2_n OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the clock buffer

* wire load
Cwire_x X VSS 2f
Cwire_out OUT VSS 5f
.ends d2s
