`timescale 1ns / 1ps
`default_nettype none

`celldefine
module erbank__rfbit2r_1 (
    D,
    WWL,
    WWL_N,
    RWL0,
    RWL0_N,
    RWL1,
    RWL1_N,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    RBL0,
    RBL1
);

    input  D;
    input  WWL;
    input  WWL_N;
    input  RWL0;
    input  RWL0_N;
    input  RWL1;
    input  RWL1_N;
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
    output RBL0;
    output RBL1;

    reg stored;
    reg notifier;
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);

    // an enable pair that is not complementary counts as unknown
    wire write = (WWL === 1'b1 && WWL_N === 1'b0) ? 1'b1 : (WWL === 1'b0 && WWL_N === 1'b1) ? 1'b0 : 1'bx;
    wire read0 = (RWL0 === 1'b1 && RWL0_N === 1'b0) ? 1'b1 : (RWL0 === 1'b0 && RWL0_N === 1'b1) ? 1'b0 : 1'bx;
    wire read1 = (RWL1 === 1'b1 && RWL1_N === 1'b0) ? 1'b1 : (RWL1 === 1'b0 && RWL1_N === 1'b1) ? 1'b0 : 1'bx;

    // transparent while WWL is high
    always @(D or write)
        if (write)
            stored = D;
        else if (write !== 1'b0)
            stored = (stored === D) ? D : 1'bx;

    // a timing violation leaves the stored value unknown
    always @(notifier)
        stored = 1'bx;

    // each port driven while its RWL is high
    assign RBL0 = !powered ? 1'bx : (read0 === 1'b1) ? stored : (read0 === 1'b0) ? 1'bz : 1'bx;
    assign RBL1 = !powered ? 1'bx : (read1 === 1'b1) ? stored : (read1 === 1'b0) ? 1'bz : 1'bx;

    specify
        (D +=> RBL0) = (0, 0);
        (D +=> RBL1) = (0, 0);
        (posedge WWL => (RBL0 +: D)) = (0, 0);
        (posedge WWL => (RBL1 +: D)) = (0, 0);
        (negedge WWL_N => (RBL0 +: D)) = (0, 0);
        (negedge WWL_N => (RBL1 +: D)) = (0, 0);
        (RWL0 => RBL0) = (0, 0, 0, 0, 0, 0);
        (RWL0_N => RBL0) = (0, 0, 0, 0, 0, 0);
        (RWL1 => RBL1) = (0, 0, 0, 0, 0, 0);
        (RWL1_N => RBL1) = (0, 0, 0, 0, 0, 0);
        $width(posedge WWL, 0, 0, notifier);
        $width(negedge WWL_N, 0, 0, notifier);
        $setuphold(negedge WWL, posedge D, 0, 0, notifier);
        $setuphold(negedge WWL, negedge D, 0, 0, notifier);
        $setuphold(posedge WWL_N, posedge D, 0, 0, notifier);
        $setuphold(posedge WWL_N, negedge D, 0, 0, notifier);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
