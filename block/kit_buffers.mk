# sky130_fd_sc_hd inverters, buffers, clock buffers and delay buffers

# Exclude the delay buffers too, since clkdlybuf4s and dlygate4sd share the kit buf's
# footprint, clkinvlp and bufinv share the kit inv's, and repair may take any cell of
# function A as a buffer
KIT_BUFFERS = \
    sky130_fd_sc_hd__inv_* \
    sky130_fd_sc_hd__buf_* \
    sky130_fd_sc_hd__clkbuf_* \
    sky130_fd_sc_hd__clkinv_* \
    sky130_fd_sc_hd__clkinvlp_* \
    sky130_fd_sc_hd__bufinv_* \
    sky130_fd_sc_hd__bufbuf_* \
    sky130_fd_sc_hd__clkdlybuf4s* \
    sky130_fd_sc_hd__dlygate4sd* \
    sky130_fd_sc_hd__dlymetal6s*
