module keys_both_high (W, D, SK, SM, MATCH);
    input W;
    input D;
    input SK;
    input SM;
    output MATCH;
    wire w_n;
    wire sk_n;
    wire key;
    wire key_n;

    sky130_fd_sc_hd__inv_1 write_complement (.A(W), .Y(w_n));
    sky130_fd_sc_hd__inv_1 key_invert (.A(SK), .Y(sk_n));
    sky130_fd_sc_hd__nor2_1 key_true (.A(sk_n), .B(SM), .Y(key));
    sky130_fd_sc_hd__nor2_1 key_complement (.A(sk_n), .B(SM), .Y(key_n));
    erbank__cambit_1 bit (.D(D), .WWL(W), .WWL_N(w_n), .KEY(key), .KEY_N(key_n), .MATCH(MATCH));
endmodule
