* Flip-flop netlist with a line of noise inside the cell
.subckt lullclock__saff_1 CLK D VGND VNB VPB VPWR Q Q_N
XP1 SB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
%$#@ 0x1f 0x2e
XN6 COM CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1
.ends
