* re12_fa_1: 12-track 28-transistor full adder, widths from the re12 width rule
.subckt re12_fa_1 A B CI COUT SUM VGND VNB VPB VPWR
* carry pull-down, CI next to COBAR
XNCA COBAR A cn1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCB cn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCC COBAR CI cn2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCD cn2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNCE cn2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* carry pull-up, the dual: A or B to cp1, then CI or A and B to COBAR, CI next to COBAR
XPCA cp1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCB cp1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCC COBAR CI cp1 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCD cp2 B cp1 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPCE COBAR A cp2 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
* sum pull-down
XNSM SBAR COBAR sn3 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSA sn3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSB sn3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSC sn3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSD SBAR CI sn4 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSE sn4 A sn5 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNSF sn5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* sum pull-up, the dual: A, B or CI to sp3, then COBAR or A, B and CI in series to SBAR
XPSA sp3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSB sp3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSC sp3 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSM SBAR COBAR sp3 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSD sp4 B sp3 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSE sp5 A sp4 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XPSF SBAR CI sp5 VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
* output inverters
XNCO COUT COBAR VGND VNB sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
XPCO COUT COBAR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.32 l=0.15
XNSO SUM SBAR VGND VNB sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
XPSO SUM SBAR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.32 l=0.15
.ends
