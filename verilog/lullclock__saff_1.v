// lullclock__saff_1 functional model
`timescale 1ns / 1ps
`default_nettype none

module lullclock__saff_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q,
    output wire Q_N
);
    always @(posedge CLK) Q <= D;
    assign Q_N = ~Q;
endmodule

`default_nettype wire
