module small (D, G, Q);
    input D;
    input G;
    output Q;
    wire g_n;

    sky130_fd_sc_hd__inv_1 gate_invert (.A(G), .Y(g_n));
    erbank__lat1_1 latch (.D(D), .GATE(g_n), .Q(Q));
endmodule
