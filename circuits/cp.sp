* Current-steering charge pump with replica buffer, mirrored from the delay-cell tail bias

.subckt cp VDDA VSS UP UPB DN DNB VBN OUT

* sink, four-high stack of tail-length devices
Xsink1 sink_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ 36/2 in series gives 1 x I_D from the 8/0.5 tail, 72 um2 for 0.6 % sigma
Xsink2 sink_2 VBN sink_1 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ stack unit
Xsink3 sink_3 VBN sink_2 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ stack unit
Xsink4 sink_src VBN sink_3 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ stack unit
Xsink_cas sink_drn VCN sink_src VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  $ low overdrive keeps OUT down to 0.45 V

* sink steering
Xup_out OUT UP sink_drn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ drops about 0.2 V at 110 uA with UP at the rail
Xup_rep REP UPB sink_drn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ matches Xup_out

* reference leg, copy of the sink into the source mirror
Xref1 ref_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ copy of the sink stack
Xref2 ref_2 VBN ref_1 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ copy of the sink stack
Xref3 ref_3 VBN ref_2 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ copy of the sink stack
Xref4 ref_src VBN ref_3 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1  $ copy of the sink stack
Xref_cas VPB VCN ref_src VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  $ copy of Xsink_cas
Xpref pref_drn VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1  $ lvt for headroom, 120 um2 for 0.8 % sigma
Xpref_cas VPB VCP pref_drn VDDA sky130_fd_pr__pfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1  $ copy of Xsrc_cas

* source
Xsrc src_src VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1  $ copy of Xpref
Xsrc_cas src_drn VCP src_src VDDA sky130_fd_pr__pfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1  $ wide and long, low Vdsat and little DIBL at the top of the window

* source steering
Xdn_out OUT DNB src_drn VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1  $ lvt and wide: its Vsg sets src_drn, and at 2 um the source mirror fell into triode at ss -40 C (7 % mismatch)
Xdn_rep REP DN src_drn VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1  $ matches Xdn_out

* cascode bias
Xcn_src VCN VCP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=7.5 L=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 nf=1  $ half of Xcp_top, about a quarter of the pump current; its gate is on VCP, which VBN sets directly, because on VPB the cascode bias had a stable zero-current state
Xcn_dio VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ long, leaves about 0.3 V across the sink stack
Xcp_snk VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 nf=1  $ about 0.4 of the pump current
Xcp_top cp_mid VCP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1  $ quarter of Xsrc, runs in triode
Xcp_dio VCP VCP cp_mid VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  $ eight times the density of Xsrc_cas, leaves about 0.3 V across Xsrc

* replica buffer, complementary input into one output
* The buffer can sink or source only about half the pump current at the window ends, so a long
* one-sided pulse drives the replica node to a rail. It recovers within about 50 ns, and pulses in
* lock are far shorter.
Xbn_tail bn_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ half of I_D
Xbn_inp bn_mir OUT bn_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ upper half of the window
Xbn_inm REP REP bn_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ pairs with Xbn_inp
Xbn_dio bn_mir bn_mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ lvt, room above OUT = 1.6 V at ff
Xbn_out REP bn_mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ matches Xbn_dio
Xbp_tail bp_tail VPB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=30 L=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1  $ half of the pump current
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

.ends cp
