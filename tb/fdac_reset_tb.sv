// Frequency-word modulator reset test
//
// Counts the output bits (THERM, BIN, FCW_ACK, DAC_ON, VT_OFF) that are X or
// Z at any check point after EN is driven low. CLKD is unknown until the
// divided clock starts, and SD_MODE is unknown while EN is low, where no
// output depends on it. Check points: EN low with CLKD unknown, EN low with
// the word and TUNESEL changing, EN high before the first CLKD edge, every
// CLKD edge in each SD_MODE, and EN low again while running. Prints
// "reset_x_outputs = N".
`timescale 1ns / 1ps

module fdac_reset_tb;

    localparam int OUTPUT_BITS = 70;
    localparam int EDGES_PER_MODE = 2000;

    // stimulus, unknown until driven
    reg        CLKD;
    reg        EN;
    reg [23:0] FCW;
    reg        FCW_LOAD;
    reg [1:0]  SD_MODE;
    reg        TUNESEL;
    reg        clock_running = 1'b0;
    wire [62:0] THERM;
    wire [3:0]  BIN;
    wire        FCW_ACK;
    wire        DAC_ON;
    wire        VT_OFF;

    fdac modulator (
        .CLKD(CLKD), .EN(EN), .FCW(FCW), .FCW_LOAD(FCW_LOAD), .SD_MODE(SD_MODE),
        .TUNESEL(TUNESEL), .THERM(THERM), .BIN(BIN), .FCW_ACK(FCW_ACK),
        .DAC_ON(DAC_ON), .VT_OFF(VT_OFF)
    );

    // 6 MHz divided clock once started
    always #83.333 if (clock_running) CLKD = (CLKD === 1'b1) ? 1'b0 : 1'b1;

    // output bits seen unknown, latched per bit
    wire [OUTPUT_BITS-1:0] outputs = {THERM, BIN, FCW_ACK, DAC_ON, VT_OFF};
    reg  [OUTPUT_BITS-1:0] unknown = '0;

    task automatic sample(input string where);
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if ((outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("output bit %0d is %b %s", bit_index, outputs[bit_index], where);
            end
        end
    endtask

    integer cycle;
    integer mode;

    initial begin
        // EN low with the host pins set and CLKD unknown
        FCW = {10'd300, 14'd4096};
        FCW_LOAD = 1'b0;
        TUNESEL = 1'b0;
        #5 EN = 1'b0;
        #5 sample("EN low, CLKD unknown");

        // word and tune path changing while EN is low
        FCW = {10'd0, 14'd100};
        #5 sample("EN low, word 0");
        FCW = {10'd1023, 14'd16383};
        TUNESEL = 1'b1;
        FCW_LOAD = 1'b1;
        #5 sample("EN low, word 1023.99, TUNESEL high");
        FCW = {10'd517, 14'd8192};
        TUNESEL = 1'b0;
        CLKD = 1'b0;
        #5 sample("EN low, CLKD low");

        // enable before the first edge
        SD_MODE = 2'd2;
        #5 EN = 1'b1;
        #500 sample("EN high before the first CLKD edge");

        // every mode, every edge
        clock_running = 1'b1;
        for (mode = 0; mode < 4; mode++) begin
            SD_MODE = mode[1:0];
            for (cycle = 0; cycle < EDGES_PER_MODE; cycle++) begin
                @(posedge CLKD);
                #2 sample($sformatf("running, SD_MODE %0d", mode));
            end
        end

        // EN low while running, then again high
        EN = 1'b0;
        #5 sample("EN low while running");
        clock_running = 1'b0;
        CLKD = 1'b0;
        #100 EN = 1'b1;
        clock_running = 1'b1;
        for (cycle = 0; cycle < 100; cycle++) begin
            @(posedge CLKD);
            #2 sample("running after the second enable");
        end

        $display("reset_x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
