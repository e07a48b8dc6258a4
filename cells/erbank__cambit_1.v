`timescale 1ns / 1ps
`default_nettype none

`celldefine
module erbank__cambit_1 (
    D,
    WWL,
    WWL_N,
    KEY,
    KEY_N,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    MATCH
);

    input  D;
    input  WWL;
    input  WWL_N;
    input  KEY;
    input  KEY_N;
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
    output MATCH;

    reg stored;
    reg notifier;
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);

    // an enable pair that is not complementary counts as unknown
    wire write = (WWL === 1'b1 && WWL_N === 1'b0) ? 1'b1 : (WWL === 1'b0 && WWL_N === 1'b1) ? 1'b0 : 1'bx;

    // transparent while WWL is high
    always @(D or write)
        if (write)
            stored = D;
        else if (write !== 1'b0)
            stored = (stored === D) ? D : 1'bx;

    // a timing violation leaves the stored value unknown
    always @(notifier)
        stored = 1'bx;

    // low on a mismatch; both keys low mask the bit
    assign MATCH = powered ? !(stored & KEY_N | !stored & KEY) : 1'bx;

    specify
        if (KEY & !KEY_N) (D +=> MATCH) = (0, 0);
        if (!KEY & KEY_N) (D -=> MATCH) = (0, 0);
        (posedge WWL => (MATCH +: D)) = (0, 0);
        (negedge WWL_N => (MATCH +: D)) = (0, 0);
        (KEY -=> MATCH) = (0, 0);
        (KEY_N -=> MATCH) = (0, 0);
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
