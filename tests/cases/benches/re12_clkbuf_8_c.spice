* re12_clkbuf_8 with capacitance only, cut down from Magic's extraction
.subckt re12_clkbuf_8 A VGND VNB VPB VPWR X
X0 net1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 net1 A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X2 X net1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=1.14 l=0.15
X3 X net1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4 w=1.32 l=0.15
C0 A VGND 2.4e-17
C1 X VGND 9e-17
.ends re12_clkbuf_8
