`timescale 1ns / 1ps
`default_nettype none

`celldefine
module erbank__rdsel4_1 (
    A0,
    A1,
    EN,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    RWL0,
    RWL1,
    RWL2,
    RWL3,
    RWL0_N,
    RWL1_N,
    RWL2_N,
    RWL3_N
);

    input  A0;
    input  A1;
    input  EN;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    output RWL0;
    output RWL1;
    output RWL2;
    output RWL3;
    output RWL0_N;
    output RWL1_N;
    output RWL2_N;
    output RWL3_N;

    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);

    // word k is selected while EN is high and A1 A0 = k
    wire [3:0] select = {EN & A1 & A0, EN & A1 & ~A0, EN & ~A1 & A0, EN & ~A1 & ~A0};

    assign {RWL3, RWL2, RWL1, RWL0} = powered ? select : {4{1'bx}};
    assign {RWL3_N, RWL2_N, RWL1_N, RWL0_N} = powered ? ~select : {4{1'bx}};

    specify
        (A0 -=> RWL0) = (0, 0);
        (A1 -=> RWL0) = (0, 0);
        (EN +=> RWL0) = (0, 0);
        (A0 +=> RWL1) = (0, 0);
        (A1 -=> RWL1) = (0, 0);
        (EN +=> RWL1) = (0, 0);
        (A0 -=> RWL2) = (0, 0);
        (A1 +=> RWL2) = (0, 0);
        (EN +=> RWL2) = (0, 0);
        (A0 +=> RWL3) = (0, 0);
        (A1 +=> RWL3) = (0, 0);
        (EN +=> RWL3) = (0, 0);
        (A0 +=> RWL0_N) = (0, 0);
        (A1 +=> RWL0_N) = (0, 0);
        (EN -=> RWL0_N) = (0, 0);
        (A0 -=> RWL1_N) = (0, 0);
        (A1 +=> RWL1_N) = (0, 0);
        (EN -=> RWL1_N) = (0, 0);
        (A0 +=> RWL2_N) = (0, 0);
        (A1 -=> RWL2_N) = (0, 0);
        (EN -=> RWL2_N) = (0, 0);
        (A0 -=> RWL3_N) = (0, 0);
        (A1 -=> RWL3_N) = (0, 0);
        (EN -=> RWL3_N) = (0, 0);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
