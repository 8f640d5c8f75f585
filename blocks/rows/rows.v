// Four chains of eight inverters, one CVSL AND, one C-element with clear and the current sensor on the AND's supply current.
`timescale 1ns/1ps
`default_nettype none

// OpenROAD's reader skips compiler directives, so the block flow always takes the power connections.
module rows (
`ifdef USE_POWER_PINS
    VDD, VSS,
`endif
    a_in, a_out, b_in, b_out, c_in, c_out, d_in, d_out, x_in, y_in, z_out, zb_out, idd, clear, q_out, req, done);
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif
    input  a_in;
    output a_out;
    input  b_in;
    output b_out;
    input  c_in;
    output c_out;
    input  d_in;
    output d_out;
    input  x_in;
    input  y_in;
    output z_out;
    output zb_out;
    inout  idd;
    input  clear;
    output q_out;
    input  req;
    output done;

    wire a1, a2, a3, a4, a5, a6, a7;
    yo_inv_x1 a_inv0 (.A(a_in), .Y(a1)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 a_inv1 (.A(a1), .Y(a2)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 a_inv2 (.A(a2), .Y(a3)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 a_inv3 (.A(a3), .Y(a4)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 a_inv4 (.A(a4), .Y(a5)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 a_inv5 (.A(a5), .Y(a6)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 a_inv6 (.A(a6), .Y(a7)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 a_inv7 (.A(a7), .Y(a_out)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

    wire b1, b2, b3, b4, b5, b6, b7;
    yo_inv_x1 b_inv0 (.A(b_in), .Y(b1)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 b_inv1 (.A(b1), .Y(b2)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 b_inv2 (.A(b2), .Y(b3)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 b_inv3 (.A(b3), .Y(b4)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 b_inv4 (.A(b4), .Y(b5)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 b_inv5 (.A(b5), .Y(b6)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 b_inv6 (.A(b6), .Y(b7)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 b_inv7 (.A(b7), .Y(b_out)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

    wire c1, c2, c3, c4, c5, c6, c7;
    yo_inv_x1 c_inv0 (.A(c_in), .Y(c1)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 c_inv1 (.A(c1), .Y(c2)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 c_inv2 (.A(c2), .Y(c3)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 c_inv3 (.A(c3), .Y(c4)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 c_inv4 (.A(c4), .Y(c5)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 c_inv5 (.A(c5), .Y(c6)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 c_inv6 (.A(c6), .Y(c7)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 c_inv7 (.A(c7), .Y(c_out)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

    wire d1, d2, d3, d4, d5, d6, d7;
    yo_inv_x1 d_inv0 (.A(d_in), .Y(d1)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 d_inv1 (.A(d1), .Y(d2)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 d_inv2 (.A(d2), .Y(d3)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 d_inv3 (.A(d3), .Y(d4)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 d_inv4 (.A(d4), .Y(d5)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 d_inv5 (.A(d5), .Y(d6)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 d_inv6 (.A(d6), .Y(d7)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 d_inv7 (.A(d7), .Y(d_out)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

    wire x_b, y_b;
    yo_inv_x1 x_inv (.A(x_in), .Y(x_b)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_inv_x1 y_inv (.A(y_in), .Y(y_b)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_cvsl_and2 and_gate (.A(x_in), .A_B(x_b), .B(y_in), .B_B(y_b), .Z(z_out), .ZB(zb_out), .IDD(idd)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_c2r join_gate (.A(z_out), .B(a_out), .CLR(clear), .Q(q_out)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );
    yo_cscd sensor (.SENSE(idd), .REQ(req), .CLR(clear), .DONE(done)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

endmodule

`default_nettype wire
