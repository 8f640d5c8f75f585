// Well and substrate tap.
`timescale 1ns/1ps

module yo_tap (
    inout VDD,
    inout VSS
);

endmodule
