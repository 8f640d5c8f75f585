// Filler.
`timescale 1ns/1ps

module yo_fill (
    inout VDD,
    inout VSS
);

endmodule
