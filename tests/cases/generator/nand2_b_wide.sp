* Generator test case: NAND2 whose B fingers are wider than its A fingers,
* the mirror of nand2_a_wide
.subckt nand2_b_wide A B VGND VNB VPB VPWR Y
XNA Y A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XNB M B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15 m=1
.ends
