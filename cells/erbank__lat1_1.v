`timescale 1ns / 1ps
`default_nettype none

`celldefine
module erbank__lat1_1 (
    D,
    GATE,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);

    input  D;
    input  GATE;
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
    output Q;

    reg stored;
    reg notifier;
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);

    // transparent while GATE is high
    always @(D or GATE)
        if (GATE)
            stored = D;
        else if (GATE !== 1'b0)
            stored = (stored === D) ? D : 1'bx;

    // a timing violation leaves the stored value unknown
    always @(notifier)
        stored = 1'bx;

    assign Q = powered ? stored : 1'bx;

    specify
        (D +=> Q) = (0, 0);
        (posedge GATE => (Q +: D)) = (0, 0);
        $width(posedge GATE, 0, 0, notifier);
        $setuphold(negedge GATE, posedge D, 0, 0, notifier);
        $setuphold(negedge GATE, negedge D, 0, 0, notifier);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
