// lullclock demonstration block core

// Shift register, counter and LFSR on one clock
module lullclock_demo_core (
    input  wire        clk,
    input  wire        shift_in,
    input  wire        count_enable,
    input  wire        load,
    input  wire [15:0] seed,
    output wire        shift_out,
    output wire [2:0]  count,
    output wire        random_bit
);

    // 4-bit shift register of the proofs
    reg [3:0] shift;
    always @(posedge clk)
        shift <= {shift[2:0], shift_in};
    assign shift_out = shift[3];

    // 3-bit up counter
    reg [2:0] counter;
    always @(posedge clk)
        if (count_enable)
            counter <= counter + 3'd1;
    assign count = counter;

    // 16-bit Fibonacci LFSR, x^16 + x^14 + x^13 + x^11 + 1
    // Load the seed synchronously, since the flip-flop has no reset
    reg [15:0] lfsr;
    wire feedback = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];
    always @(posedge clk)
        if (load)
            lfsr <= seed;
        else
            lfsr <= {lfsr[14:0], feedback};
    assign random_bit = lfsr[15];

endmodule
