# sky130_fd_sc_hd flip-flops, latches and scan flip-flops

KIT_SEQUENTIAL = \
    sky130_fd_sc_hd__df* \
    sky130_fd_sc_hd__edf* \
    sky130_fd_sc_hd__sdf* \
    sky130_fd_sc_hd__sedf* \
    sky130_fd_sc_hd__dlr* \
    sky130_fd_sc_hd__dlx* \
    sky130_fd_sc_hd__dlclkp* \
    sky130_fd_sc_hd__sdlclkp*
