* re12_tap: well ties only, no devices
.subckt re12_tap VGND VNB VPB VPWR
.ends
