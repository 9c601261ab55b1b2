* sky130_fd_sc_hd__clkbuf_8 with capacitance only, cut down from Magic's extraction
.subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X
X0 a_110 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15
X1 a_110 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 X a_110 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15
X3 X a_110 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 X VGND 6.6e-17
.ends sky130_fd_sc_hd__clkbuf_8
