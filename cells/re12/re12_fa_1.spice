* re12_fa_1: 12-track 28-transistor full adder, widths from the re12 width rule
.subckt re12_fa_1 A B CI COUT SUM VGND VNB VPB VPWR
* carry pull-down, CI next to COBAR
XNCA COBAR A cn1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCB cn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCC COBAR CI cn2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCD cn2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCE cn2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* carry pull-up, CI next to COBAR
XPCA COBAR A cp2 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCB cp2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCC COBAR CI cp1 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCD cp1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCE cp1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
* sum pull-down
XNSM SBAR COBAR sn3 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSA sn3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSB sn3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSC sn3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSD SBAR CI sn4 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSE sn4 A sn5 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSF sn5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* sum pull-up
XPSM SBAR COBAR sp3 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSA sp3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSB sp3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSC sp3 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSD SBAR CI sp5 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSE sp5 A sp4 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSF sp4 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
* output inverters
XNCO COUT COBAR VGND VNB sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
XPCO COUT COBAR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.32 l=0.15
XNSO SUM SBAR VGND VNB sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
XPSO SUM SBAR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.32 l=0.15
.ends
