* sky130_fd_sc_hd__clkbuf_8 with wire resistance, cut down from Magic's extraction; one device and
* one resistor are written over two lines
.subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X
X0 a_110__t0 A__t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15
X1 a_110__t1 A__t1 VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 X__t0 a_110__t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15
X3 X__t1 a_110__t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
rw0 A A__t0
+ 150.3
Rw1 A A__t1 140.8
Cw0 X__t0 VGND 3.3e-17
.ends sky130_fd_sc_hd__clkbuf_8
