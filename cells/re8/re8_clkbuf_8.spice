* re8_clkbuf_8: source-template clock buffer, three input and six output fingers, drawn by hand
.subckt re8_clkbuf_8 A VGND VNB VPB VPWR X
XMN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN2 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMP2 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMN3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN4 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN5 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN6 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN7 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN8 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMP3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMP4 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMP5 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMP6 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMP7 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XMP8 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
.ends
