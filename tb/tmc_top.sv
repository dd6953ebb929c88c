// Test-mode controller cocotb top
//
// The hingeramp real-number model and tmc, with the stimulus as variables
// that cocotb writes: vtune and ref_half_ns are real, the rest are logic.
// REF_CLK runs here, so the reference costs no Python per edge.
`timescale 1ns / 1ps

module tmc_top;

    // stimulus
    logic        RST_N = 1'b0;
    logic        TEST = 1'b0;
    logic        EN = 1'b0;
    logic [15:0] LIMIT_LO = 16'd0;
    logic [15:0] LIMIT_HI = 16'hFFFF;
    real         vtune = 0.0;
    real         vdd = 1.8;
    real         temp = 27.0;
    real         ref_half_ns = 10.0;

    // clocks and outputs
    logic REF_CLK = 1'b0;
    wire  OSC_CLK;
    wire  SDO;
    wire  DONE;

    // reference clock
    always #(ref_half_ns) REF_CLK = ~REF_CLK;

    hingeramp_model oscillator (
        .EN(EN), .VTUNE(vtune), .VDD(vdd), .TEMP(temp), .CLK(OSC_CLK)
    );

    tmc controller (
        .REF_CLK(REF_CLK), .RST_N(RST_N), .TEST(TEST), .OSC_CLK(OSC_CLK),
        .LIMIT_LO(LIMIT_LO), .LIMIT_HI(LIMIT_HI), .SDO(SDO), .DONE(DONE)
    );

endmodule
