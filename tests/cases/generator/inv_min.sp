* Generator test case: inverter with both fingers at the narrowest 0.42 um
.subckt inv_min A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ends
