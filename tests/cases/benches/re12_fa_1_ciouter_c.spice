* re12_fa_1_ciouter with capacitance only, cut down from Magic's extraction
.subckt re12_fa_1_ciouter A B CI COUT SUM VGND VNB VPB VPWR
X0 COUT cobar VGND VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.8 as=0.3 ps=2.8 w=1.14 l=0.15
X1 COUT cobar VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.2 as=0.37 ps=3.2 w=1.32 l=0.15
C0 cobar VGND 3.1e-17
.ends re12_fa_1_ciouter
