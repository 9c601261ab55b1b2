* re12_clkbuf_8 and re12_fa_1 with wire resistance, cut down from Magic's extraction
.subckt re12_clkbuf_8 A VGND VNB VPB VPWR X
X0 net1__t0 A__t0 VGND__t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 net1__t1 A__t1 VPWR__t0 VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X2 X__t0 net1__t0 VGND__t0 VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=1.14 l=0.15
X3 X__t1 net1__t1 VPWR__t0 VPB sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4 w=1.32 l=0.15
Rw0 A A__t0 120.5
Rw1 A A__t1 98.25
Rw2 X X__t0 40.1
Rw3 X X__t1 38.7
Cw0 A__t0 VGND 1.2e-17
Cw1 X__t0 VGND 4.5e-17
.ends re12_clkbuf_8
.subckt re12_fa_1 A B CI COUT SUM VGND VNB VPB VPWR
X0 COUT__t0 cobar VGND VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.8 as=0.3 ps=2.8 w=1.14 l=0.15
X1 COUT__t1 cobar VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.2 as=0.37 ps=3.2 w=1.32 l=0.15
Rw0 COUT COUT__t0 75.2
Rw1 COUT COUT__t1 81.9
Cw0 cobar VGND 3.1e-17
.ends re12_fa_1
