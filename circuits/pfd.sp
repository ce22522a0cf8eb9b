* Phase-frequency detector, two edge-triggered set flops and a fast AND reset

* gates, widths in um
.subckt pfd_inv VDDA VSS A Y wn=0.5 wp=1
Xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1  $ about twice the nfet for equal edges
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1  $ minimum practical unless driving a long net
.ends pfd_inv

.subckt pfd_nand2 VDDA VSS A B Y wn=1 wp=1
Xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1  $ same pull-up as pfd_inv
Xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1  $ same pull-up as pfd_inv
Xna Y A mid VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1  $ two in series, twice the inverter nfet
Xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1  $ two in series, twice the inverter nfet
.ends pfd_nand2

.subckt pfd_nand3 VDDA VSS A B C Y wn=1.5 wp=1
Xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1  $ same pull-up as pfd_inv
Xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1  $ same pull-up as pfd_inv
Xpc Y C VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1  $ same pull-up as pfd_inv
Xna Y A mid1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1  $ three in series, three times the inverter nfet
Xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1  $ three in series
Xnc mid2 C VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1  $ three in series
.ends pfd_nand3

.subckt pfd_pass VDDA VSS A Y wn=0.5 wp=1
Xp Y VSS A VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1  $ always on, stands in for one inverter delay
Xn Y VDDA A VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1  $ always on, stands in for one inverter delay
.ends pfd_pass

* edge-triggered set flop with clear, D tied high
.subckt pfd_flop VDDA VSS CLK CLRB Q
Xg1 VDDA VSS d b a pfd_nand2
Xg2 VDDA VSS a CLRB CLK b pfd_nand3 wn=3 wp=2  $ on the clock-to-Q path
Xg3 VDDA VSS b CLK d c pfd_nand3
Xg4 VDDA VSS c CLRB d pfd_nand2
Xgq VDDA VSS b QB Q pfd_nand2 wn=2 wp=2  $ drives the reset gate and both output branches
Xgqb VDDA VSS Q c CLRB QB pfd_nand3 wn=3 wp=2  $ on the clear path
.ends pfd_flop

.subckt pfd VDDA VSS FREF FFB HOLD UP UPB DN DNB

* flops
Xref_flop VDDA VSS FREF CLRB q_up pfd_flop
Xfb_flop VDDA VSS FFB CLRB q_dn pfd_flop

* reset when both are set, or while HOLD is asserted
Xboth VDDA VSS q_up q_dn both_n pfd_nand2 wn=2 wp=2  $ reset path, no added delay needed
Xhold_n VDDA VSS HOLD hold_n pfd_inv
Xclr VDDA VSS both_n hold_n clr pfd_nand2 wn=2 wp=2  $ reset path
Xclrb VDDA VSS clr CLRB pfd_inv wn=2 wp=4  $ fans out to six clear inputs

* UP outputs, true through two inverters and complement through a pass gate and one
* UPB falls slowly and rises fast so that the pump's nfet steering pair makes before it breaks. The
* pfet pair on DN needs no such skew. With UPB sized like DNB, pfd_cp showed about 25 ps of offset.
Xup1 VDDA VSS q_up up_n pfd_inv
Xup2 VDDA VSS up_n UP pfd_inv wn=1 wp=2  $ drives the nfet switch gates of three pumps
Xupp VDDA VSS q_up up_p pfd_pass
Xupb VDDA VSS up_p UPB pfd_inv wn=0.5 wp=3  $ slow fall, fast rise: the nfet pair makes before it breaks

* DN outputs, mirror of UP
Xdn1 VDDA VSS q_dn dn_n pfd_inv
Xdn2 VDDA VSS dn_n DN pfd_inv wn=2 wp=4  $ drives the wide pfet switch gates of three pumps
Xdnp VDDA VSS q_dn dn_p pfd_pass
Xdnb VDDA VSS dn_p DNB pfd_inv wn=2 wp=4  $ drives the wide pfet switch gates of three pumps

* wire load
Cw_up UP VSS 5f
Cw_upb UPB VSS 5f
Cw_dn DN VSS 5f
Cw_dnb DNB VSS 5f
Cw_clrb CLRB VSS 3f

.ends pfd
