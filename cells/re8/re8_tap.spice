* re8_tap: well ties only, no devices
.subckt re8_tap VGND VNB VPB VPWR
.ends
