* re12_inv_1: 12-track inverter, widths from the re12 width rule
.subckt re12_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.32 l=0.15
.ends
