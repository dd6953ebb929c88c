// Test-mode controller reset test
//
// Counts the outputs (SDO, DONE) that are X or Z at any check point after
// RST_N is asserted, with LIMIT_LO, LIMIT_HI, TEST and OSC_CLK left X where
// a tester might leave them. Check points: in reset before REF_CLK starts,
// in reset with REF_CLK running, after release with OSC_CLK still X, and
// after release with OSC_CLK running. Prints "reset_x_outputs = N".
`timescale 1ns / 1ps

module tmc_reset_tb;

    localparam int IDLE_CHECK_CYCLES = 3000;

    // stimulus, unknown until driven
    reg        REF_CLK;
    reg        RST_N;
    reg        TEST;
    reg        OSC_CLK;
    reg [15:0] LIMIT_LO;
    reg [15:0] LIMIT_HI;
    reg        ref_running = 1'b0;
    reg        osc_running = 1'b0;
    wire       SDO;
    wire       DONE;

    tmc controller (
        .REF_CLK(REF_CLK), .RST_N(RST_N), .TEST(TEST), .OSC_CLK(OSC_CLK),
        .LIMIT_LO(LIMIT_LO), .LIMIT_HI(LIMIT_HI), .SDO(SDO), .DONE(DONE)
    );

    // 50 MHz reference once started
    always #10 if (ref_running) REF_CLK = (REF_CLK === 1'b1) ? 1'b0 : 1'b1;
    // 7 MHz oscillator once started
    always #71 if (osc_running) OSC_CLK = (OSC_CLK === 1'b1) ? 1'b0 : 1'b1;

    // outputs seen unknown, latched per output
    reg sdo_unknown = 1'b0;
    reg done_unknown = 1'b0;

    task automatic sample(input string where);
        if ($isunknown(SDO) && !sdo_unknown) begin
            sdo_unknown = 1'b1;
            $display("SDO is %b %s", SDO, where);
        end
        if ($isunknown(DONE) && !done_unknown) begin
            done_unknown = 1'b1;
            $display("DONE is %b %s", DONE, where);
        end
    endtask

    integer cycle;
    integer unknown_outputs;

    initial begin
        // reset asserted with no reference clock yet
        #5 RST_N = 1'b0;
        #5 sample("in reset before REF_CLK starts");

        // reset held with the reference running
        REF_CLK = 1'b0;
        ref_running = 1'b1;
        for (cycle = 0; cycle < 20; cycle = cycle + 1) begin
            @(negedge REF_CLK);
            sample("in reset with REF_CLK running");
        end

        // release, TEST low, oscillator and limits still unknown
        TEST = 1'b0;
        @(negedge REF_CLK);
        RST_N = 1'b1;
        for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
            @(negedge REF_CLK);
            sample("after release with OSC_CLK unknown");
        end

        // oscillator starts, limits still unknown
        OSC_CLK = 1'b0;
        osc_running = 1'b1;
        for (cycle = 0; cycle < IDLE_CHECK_CYCLES; cycle = cycle + 1) begin
            @(negedge REF_CLK);
            sample("after release with OSC_CLK running");
        end

        unknown_outputs = 0;
        if (sdo_unknown) unknown_outputs = unknown_outputs + 1;
        if (done_unknown) unknown_outputs = unknown_outputs + 1;
        $display("reset_x_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
