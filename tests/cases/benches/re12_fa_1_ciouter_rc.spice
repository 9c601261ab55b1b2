* re12_fa_1_ciouter with wire resistance, cut down from Magic's extraction
.subckt re12_fa_1_ciouter A B CI COUT SUM VGND VNB VPB VPWR
X0 COUT__t0 cobar VGND VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.8 as=0.3 ps=2.8 w=1.14 l=0.15
X1 COUT__t1 cobar VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.2 as=0.37 ps=3.2 w=1.32 l=0.15
Rw0 COUT COUT__t0 77.4
Rw1 COUT COUT__t1 83.6
.ends re12_fa_1_ciouter
