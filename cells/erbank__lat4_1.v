`timescale 1ns / 1ps
`default_nettype none

`celldefine
module erbank__lat4_1 (
    D0,
    D1,
    D2,
    D3,
    GATE,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q0,
    Q1,
    Q2,
    Q3
);

    input  D0;
    input  D1;
    input  D2;
    input  D3;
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
    output Q0;
    output Q1;
    output Q2;
    output Q3;

    reg [3:0] stored;
    reg notifier;
    wire [3:0] data = {D3, D2, D1, D0};
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);
    integer index;

    // every bit transparent while GATE is high
    always @(data or GATE)
        if (GATE)
            stored = data;
        else if (GATE !== 1'b0)
            for (index = 0; index < 4; index = index + 1)
                stored[index] = (stored[index] === data[index]) ? data[index] : 1'bx;

    // a timing violation leaves every stored value unknown
    always @(notifier)
        stored = {4{1'bx}};

    assign Q0 = powered ? stored[0] : 1'bx;
    assign Q1 = powered ? stored[1] : 1'bx;
    assign Q2 = powered ? stored[2] : 1'bx;
    assign Q3 = powered ? stored[3] : 1'bx;

    specify
        (D0 +=> Q0) = (0, 0);
        (D1 +=> Q1) = (0, 0);
        (D2 +=> Q2) = (0, 0);
        (D3 +=> Q3) = (0, 0);
        (posedge GATE => (Q0 +: D0)) = (0, 0);
        (posedge GATE => (Q1 +: D1)) = (0, 0);
        (posedge GATE => (Q2 +: D2)) = (0, 0);
        (posedge GATE => (Q3 +: D3)) = (0, 0);
        $width(posedge GATE, 0, 0, notifier);
        $setuphold(negedge GATE, posedge D0, 0, 0, notifier);
        $setuphold(negedge GATE, negedge D0, 0, 0, notifier);
        $setuphold(negedge GATE, posedge D1, 0, 0, notifier);
        $setuphold(negedge GATE, negedge D1, 0, 0, notifier);
        $setuphold(negedge GATE, posedge D2, 0, 0, notifier);
        $setuphold(negedge GATE, negedge D2, 0, 0, notifier);
        $setuphold(negedge GATE, posedge D3, 0, 0, notifier);
        $setuphold(negedge GATE, negedge D3, 0, 0, notifier);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
