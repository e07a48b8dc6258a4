`timescale 1ns / 1ps
`default_nettype none

`celldefine
module erbank__wwldrv_4 (
    SEL,
    WE,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    WWL,
    WWL_N
);

    input  SEL;
    input  WE;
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
    output WWL;
    output WWL_N;

    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);
    wire selected = SEL & WE;

    assign WWL = powered ? selected : 1'bx;
    assign WWL_N = powered ? !selected : 1'bx;

    specify
        (SEL +=> WWL) = (0, 0);
        (WE +=> WWL) = (0, 0);
        (SEL -=> WWL_N) = (0, 0);
        (WE -=> WWL_N) = (0, 0);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
