* re8_fa_1_ciouter: source-template 28-transistor full adder with CI on the rail side of the carry stage, drawn by hand
.subckt re8_fa_1_ciouter A B CI COUT SUM VGND VNB VPB VPWR
* carry pull-down, CI next to VGND
XNCA COBAR A cn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNCB cn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNCC vn2 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNCD COBAR A vn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNCE COBAR B vn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry pull-up, CI next to VPWR
XPCA COBAR A cp2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCB cp2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCC vp1 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCD COBAR A vp1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCE COBAR B vp1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum pull-down
XNSM SBAR COBAR sn3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSA sn3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSB sn3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSC sn3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSD SBAR A sn4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSE sn4 CI sn5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSF sn5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum pull-up
XPSM SBAR COBAR sp3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSA sp3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSB sp3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSC sp3 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSD SBAR A sp5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSE sp5 CI sp4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSF sp4 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XNCO COUT COBAR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPCO COUT COBAR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
XNSO SUM SBAR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPSO SUM SBAR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
.ends
