* Kit inverter with two wire resistors, beside a subcircuit with three more
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y_n A_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y_n A_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Rw0 A A_n 150.0
rw1 Y Y_n 175.0
C0 A VGND 0.5f
.ends
.subckt nokit_wires IN OUT
R0 IN a 10
R1 a b 10
R2 b OUT 10
.ends
