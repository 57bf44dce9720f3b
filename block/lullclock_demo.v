// lullclock demonstration block

// Keep hand-placed lullclock cells here, around the core, so that the kit flow reads the core alone
// Give every lullclock inverter, buffer and clock buffer an instance here, since CTS and logic
// may leave a drive unused and signoff's routed check fails on a row cell without one
module lullclock_demo (
    input  wire        clk,
    input  wire        shift_in,
    input  wire        count_enable,
    input  wire        load,
    input  wire [15:0] seed,
    output wire        shift_out,
    output wire [2:0]  count,
    output wire        random_bit
);

    // Clock through a chain of clock buffers
    wire clock_chain_1;
    wire core_clock;
    lullclock__clkbuf_1 clock_buffer_1 (.A(clk), .X(clock_chain_1));
    lullclock__clkbuf_1 clock_buffer_2 (.A(clock_chain_1), .X(core_clock));

    // Shift input through a pair of inverters
    wire shift_in_inverted;
    wire core_shift_in;
    lullclock__inv_1 shift_inverter_1 (.A(shift_in), .Y(shift_in_inverted));
    lullclock__inv_1 shift_inverter_2 (.A(shift_in_inverted), .Y(core_shift_in));

    // Shift output through a buffer
    wire core_shift_out;
    lullclock__buf_1 shift_buffer_1 (.A(core_shift_out), .X(shift_out));

    lullclock_demo_core core (
        .clk(core_clock),
        .shift_in(core_shift_in),
        .count_enable(count_enable),
        .load(load),
        .seed(seed),
        .shift_out(core_shift_out),
        .count(count),
        .random_bit(random_bit)
    );

endmodule
