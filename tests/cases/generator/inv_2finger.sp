* Generator test case: inverter folded into two fingers per device
.subckt inv_2finger A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=2
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 m=2
.ends
