// Current sensor of an idle block; a rising REQ sets DONE while CLR is low.
`timescale 1ns/1ps
`default_nettype none

// Set while REQ is low, cleared by CLR while REQ is high.
primitive yo_cscd_ready (ready, req, clr);
    output ready;
    reg ready;
    input req, clr;

    table
    //  req clr : ready : ready+
        0   ?   :   ?   :   1;
        1   1   :   ?   :   0;
        1   0   :   ?   :   -;
    endtable
endprimitive

primitive yo_cscd_done (state, req, clr, ready);
    output state;
    reg state;
    input req, clr, ready;

    table
    //  req clr ready : state : state+
        0   ?   ?     :   ?   :   0;
        ?   1   ?     :   ?   :   0;
        1   0   1     :   ?   :   1;
        1   0   0     :   ?   :   -;
    endtable
endprimitive

`celldefine
module yo_cscd (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    // SENSE is not read, since a sensed current only delays DONE.
    /* verilator lint_off UNUSEDSIGNAL */
    input  SENSE,
    /* verilator lint_on UNUSEDSIGNAL */
    input  REQ,
    input  CLR,
    output DONE
);

    wire ready;

    yo_cscd_ready arm (ready, REQ, CLR);
    yo_cscd_done hold (DONE, REQ, CLR, ready);

    specify
        // Written by yokedrail.verilog from yokedrail_tt_3p30V_25C.lib at 0.1 ns input slew and 0.01 pF load; do not edit.
        (CLR => DONE) = 0.396;
        (REQ => DONE) = (3.487, 0.555);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
