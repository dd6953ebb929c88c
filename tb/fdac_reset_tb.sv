// Frequency-word modulator reset test
//
// Counts the output bits (THERM, BIN, FCW_ACK, DAC_MODE) that are X or Z at
// any check point after EN is driven low. CLKR is unknown until the raw
// clock starts, and SD_MODE is unknown until just before EN rises. Check
// points: EN low with CLKR unknown, EN low with the word and TUNESEL
// changing, EN high before the first CLKR edge, every CLKR edge in each
// SD_MODE, EN high in VTUNE mode with CLKR running, and EN low again while
// running. Prints "reset_x_outputs = N".
`timescale 1ns / 1ps

module fdac_reset_tb;

    localparam int OUTPUT_BITS = 69;
    localparam int EDGES_PER_MODE = 2000;

    // stimulus, unknown until driven
    reg        CLKR;
    reg        EN;
    reg [23:0] FCW;
    reg        FCW_LOAD;
    reg [1:0]  SD_MODE;
    reg        TUNESEL;
    reg        clock_running = 1'b0;
    wire [62:0] THERM;
    wire [3:0]  BIN;
    wire        FCW_ACK;
    wire        DAC_MODE;

    fdac modulator (
        .CLKR(CLKR), .EN(EN), .TUNESEL(TUNESEL), .FCW(FCW), .FCW_LOAD(FCW_LOAD),
        .SD_MODE(SD_MODE), .THERM(THERM), .BIN(BIN), .FCW_ACK(FCW_ACK), .DAC_MODE(DAC_MODE)
    );

    // 12 MHz raw clock once started
    always #41.667 if (clock_running) CLKR = (CLKR === 1'b1) ? 1'b0 : 1'b1;

    // output bits seen unknown, latched per bit
    wire [OUTPUT_BITS-1:0] outputs = {THERM, BIN, FCW_ACK, DAC_MODE};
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
        // EN low with the host pins set and CLKR unknown
        FCW = {10'd300, 14'd4096};
        FCW_LOAD = 1'b0;
        TUNESEL = 1'b0;
        #5 EN = 1'b0;
        #5 sample("EN low, CLKR unknown");

        // word and tune path changing while EN is low
        FCW = {10'd0, 14'd100};
        #5 sample("EN low, word 0");
        FCW = {10'd1023, 14'd16383};
        TUNESEL = 1'b1;
        FCW_LOAD = 1'b1;
        #5 sample("EN low, word 1023.99, TUNESEL high");
        FCW = {10'd517, 14'd8192};
        TUNESEL = 1'b0;
        CLKR = 1'b0;
        #5 sample("EN low, CLKR low");

        // VTUNE mode with CLKR running
        SD_MODE = 2'd2;
        #5 EN = 1'b1;
        #500 sample("EN high in VTUNE mode before the first CLKR edge");
        clock_running = 1'b1;
        for (cycle = 0; cycle < 100; cycle++) begin
            @(posedge CLKR);
            #20 sample("running in VTUNE mode");
        end
        clock_running = 1'b0;
        #100 CLKR = 1'b0;

        // every mode in DAC mode, every edge
        for (mode = 0; mode < 4; mode++) begin
            EN = 1'b0;
            TUNESEL = 1'b1;
            SD_MODE = mode[1:0];
            #5 sample($sformatf("EN low, DAC mode, SD_MODE %0d", mode));
            EN = 1'b1;
            #500 sample($sformatf("EN high before the first CLKR edge, SD_MODE %0d", mode));
            clock_running = 1'b1;
            for (cycle = 0; cycle < EDGES_PER_MODE; cycle++) begin
                @(posedge CLKR);
                #20 sample($sformatf("running, SD_MODE %0d", mode));
            end
            clock_running = 1'b0;
            #100 CLKR = 1'b0;
        end

        // EN low while running, then again high with CLKR running
        clock_running = 1'b1;
        #1000 EN = 1'b0;
        #5 sample("EN low while running");
        #100 EN = 1'b1;
        for (cycle = 0; cycle < 100; cycle++) begin
            @(posedge CLKR);
            #20 sample("running after the last enable");
        end

        $display("reset_x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
