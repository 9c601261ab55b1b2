* re12_inv_1 with its output named Z, which the characterisation file does not know
.subckt re12_inv_1 A VGND VNB VPB VPWR Z
XMN Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
XMP Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.32 l=0.15
.ends
