// Inverter.
`timescale 1ns/1ps

module yo_inv_x1 (
    input  A,
    output Y,
    inout  VDD,
    inout  VSS
);

    assign Y = ~A;

endmodule
