* Current-steering charge pump with replica buffer, biased from its own copy of the delay-cell tail

.subckt cp VDDA VSS UP UPB DN DNB VBN S0 S1 S2 OUT ratio=0.19 kcopy=0.156 wbase=1.5 wleg0=4.25 wleg1=0.42 wleg2=0.42

* ratio is the pump current over I_D in the setting whose copies carry kcopy x I_D: the base
* alone for the integrating pump, where S0 is the boost, and the base with S0 for the
* proportional pump, whose legs S0 to S2 are 1, 2 and 4 quarters of its B = 12 current.
.param gain={ratio/kcopy}

* tail copies, the only gates on VBN
* The copies sit at the tail's length and current density. Narrow width and the short diode
* take them below W/8 of I_D, so kcopy is the share measured at tt.
Xcopy VPB VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wbase} L=0.5 ad={wbase*0.29} as={wbase*0.29} pd={2*wbase+0.58} ps={2*wbase+0.58} nf=1  $ always on
Xleg0 leg0_drn VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wleg0} L=0.5 ad={wleg0*0.29} as={wleg0*0.29} pd={2*wleg0+0.58} ps={2*wleg0+0.58} nf=1  $ switched copy
Xleg1 leg1_drn VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wleg1} L=0.5 ad={wleg1*0.29} as={wleg1*0.29} pd={2*wleg1+0.58} ps={2*wleg1+0.58} nf=1  $ switched copy
Xleg2 leg2_drn VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wleg2} L=0.5 ad={wleg2*0.29} as={wleg2*0.29} pd={2*wleg2+0.58} ps={2*wleg2+0.58} nf=1  $ switched copy
Xleg0_sw VPB S0 leg0_drn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ drops a few mV at the boosted current
Xleg1_sw VPB S1 leg1_drn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ as Xleg0_sw
Xleg2_sw VPB S2 leg2_drn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ as Xleg0_sw

* local bias
Xpdio VPB VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1.5 ad=3.92 as=3.92 pd=27.58 ps=27.58 nf=1  $ density of Xsrc keeps VPB above 0.4 V with the boost at ss; short, since its error is common to source and sink
Xpref pref_drn VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={gain*27} L=3 ad={gain*7.83} as={gain*7.83} pd={gain*54+0.58} ps={gain*54+0.58} nf=1  $ the pfet half of the match, area against settling time
Xpref_cas VNB VCP pref_drn VDDA sky130_fd_pr__pfet_01v8_lvt W={gain*48} L=1 ad={gain*13.92} as={gain*13.92} pd={gain*96+0.58} ps={gain*96+0.58} nf=1  $ copy of Xsrc_cas
Xnref_cas VNB VCN nref_drn VSS sky130_fd_pr__nfet_01v8 W={gain*16} L=1 ad={gain*4.64} as={gain*4.64} pd={gain*32+0.58} ps={gain*32+0.58} nf=1  $ copy of Xsink_cas
Xnref nref_drn VNB VSS VSS sky130_fd_pr__nfet_01v8 W={gain*12} L=8 ad={gain*3.48} as={gain*3.48} pd={gain*24+0.58} ps={gain*24+0.58} nf=1  $ the nfet half of the match, long for overdrive and wide enough for the boost at ss

* sink
Xsink sink_src VNB VSS VSS sky130_fd_pr__nfet_01v8 W={gain*12} L=8 ad={gain*3.48} as={gain*3.48} pd={gain*24+0.58} ps={gain*24+0.58} nf=1  $ copy of Xnref
Xsink_cas sink_drn VCN sink_src VSS sky130_fd_pr__nfet_01v8 W={gain*16} L=1 ad={gain*4.64} as={gain*4.64} pd={gain*32+0.58} ps={gain*32+0.58} nf=1  $ low overdrive keeps OUT down to 0.45 V

* sink steering
Xup_out OUT UP sink_drn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ gate load the pfd is timed for
Xup_rep REP UPB sink_drn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ matches Xup_out

* source
Xsrc src_src VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={gain*27} L=3 ad={gain*7.83} as={gain*7.83} pd={gain*54+0.58} ps={gain*54+0.58} nf=1  $ copy of Xpref
Xsrc_cas src_drn VCP src_src VDDA sky130_fd_pr__pfet_01v8_lvt W={gain*48} L=1 ad={gain*13.92} as={gain*13.92} pd={gain*96+0.58} ps={gain*96+0.58} nf=1  $ wide, stays saturated with OUT at 1.57 V at ff

* source steering
Xdn_out OUT DNB src_drn VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ narrow: at 6 um its channel charge at the top of the window put 150 ps of offset on the 7 uA pump at ff
Xdn_rep REP DN src_drn VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ matches Xdn_out

* cascode bias
* Both legs hang from VPB alone, so they have no zero-current state of their own.
Xcn_src VCN VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2.25 L=1 ad=0.65 as=0.65 pd=5.08 ps=5.08 nf=1  $ quarter of the copy current, short to keep VPB light
Xcn_dio VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ long, keeps Xsink out of triode at ff
Xcp_snk VCP VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ copy of Xcn_dio
Xcp_top cp_mid VCP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ runs in triode, its drop sets Vsd of Xsrc
Xcp_dio VCP VCP cp_mid VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  $ a few times the density of Xsrc_cas

* replica buffer, complementary input into one output
* The buffer can sink or source only about half the pump current at the window ends, so a long
* one-sided pulse drives the replica node to a rail. It recovers within about 50 ns, and pulses in
* lock are far shorter.
Xbn_tail bn_tail VNB VSS VSS sky130_fd_pr__nfet_01v8 W={gain*6} L=8 ad={gain*1.74} as={gain*1.74} pd={gain*12+0.58} ps={gain*12+0.58} nf=1  $ half the pump current
Xbn_inp bn_mir OUT bn_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ upper half of the window
Xbn_inm REP REP bn_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ pairs with Xbn_inp
Xbn_dio bn_mir bn_mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ lvt, room above OUT = 1.6 V at ff
Xbn_out REP bn_mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ matches Xbn_dio
Xbp_tail bp_tail VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={gain*4.5} L=1 ad={gain*1.31} as={gain*1.31} pd={gain*9+0.58} ps={gain*9+0.58} nf=1  $ half the pump current, short to keep VPB light
Xbp_inp bp_mir OUT bp_tail VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  $ lower half of the window
Xbp_inm REP REP bp_tail VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  $ pairs with Xbp_inp
Xbp_dio bp_mir bp_mir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ mirror load
Xbp_out REP bp_mir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ matches Xbp_dio
Xrep_cap REP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1  $ dominant pole, soaks up switching steps

* wire load
Cw_out OUT VSS 5f
Cw_rep REP VSS 5f
Cw_sink sink_drn VSS 3f
Cw_src src_drn VSS 3f
Cw_vpb VPB VSS 10f
Cw_vnb VNB VSS 5f

.ends cp
