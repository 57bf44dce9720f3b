// lullclock demonstration block

// Keep hand-placed lullclock cells here, around the core, so that the kit flow reads the core alone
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

    lullclock_demo_core core (
        .clk(clk),
        .shift_in(shift_in),
        .count_enable(count_enable),
        .load(load),
        .seed(seed),
        .shift_out(shift_out),
        .count(count),
        .random_bit(random_bit)
    );

endmodule
