// Flip-flop map of the frequency-word modulator
//
// The stock flow maps flip-flops with dfflibmap, which leaves a flop with an
// asynchronous load unmapped. With this file as DFF_MAP_FILE the flow first
// legalises every flop to the types below, which turns each asynchronous
// load into a flop with set and clear driven from the load value.

module $_DFF_P_(input C, input D, output Q);
    sky130_fd_sc_hd__dfxtp_1 _TECHMAP_REPLACE_ (
        .CLK(C),
        .D(D),
        .Q(Q)
        );
endmodule

module $_DFF_PN0_(input C, input R, input D, output Q);
    sky130_fd_sc_hd__dfrtp_1 _TECHMAP_REPLACE_ (
        .CLK(C),
        .D(D),
        .RESET_B(R),
        .Q(Q)
        );
endmodule

module $_DFF_PN1_(input C, input R, input D, output Q);
    sky130_fd_sc_hd__dfstp_1 _TECHMAP_REPLACE_ (
        .CLK(C),
        .D(D),
        .SET_B(R),
        .Q(Q)
        );
endmodule

module $_DFFSR_PNN_(input C, input S, input R, input D, output Q);
    sky130_fd_sc_hd__dfbbp_1 _TECHMAP_REPLACE_ (
        .CLK(C),
        .D(D),
        .SET_B(S),
        .RESET_B(R),
        .Q(Q),
        .Q_N()
        );
endmodule
