* Generator test case: inverter with each finger at its row maximum
* (row.FINGER_MAX, 0.65 um n and 0.80 um p)
.subckt inv_max A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15 m=1
.ends
