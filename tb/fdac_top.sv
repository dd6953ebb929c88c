// Frequency-word modulator cocotb top
//
// fdac with the stimulus as variables that cocotb writes, CLKR running
// here, and monitors that cocotb reads, so that long means cost no Python
// per edge. The DAC clock is CLKR / DIVIDE inside fdac and its first edge is
// the first CLKR edge after EN. While measuring is high, every DAC edge with
// EN high adds the code, sampled SETTLE_NS after the edge, to code_sum and
// counts codes outside 1 to 1023 and bad thermometer codes; dac_edges counts
// the DAC edges; stray_changes counts output changes with EN high away from
// a DAC edge. A rising measuring clears them.
`timescale 1ns / 1ps

module fdac_top;

    // PRESCALE_BITS = 2 in rtl/fdac.sv
    localparam int  DIVIDE = 4;
    localparam real SETTLE_NS = 20.0;

    // stimulus; EN starts unknown, so that its first low is an edge
    logic        EN;
    logic [23:0] FCW = 24'd0;
    logic        FCW_LOAD = 1'b0;
    logic [1:0]  SD_MODE = 2'd0;
    logic        TUNESEL = 1'b0;
    logic        clock_running = 1'b0;
    logic        measuring = 1'b0;
    real         half_period_ns = 41.667;

    // clock and outputs
    logic        CLKR = 1'b0;
    wire  [62:0] THERM;
    wire  [3:0]  BIN;
    wire         FCW_ACK;
    wire         DAC_MODE;

    // raw clock, low while stopped
    always #(half_period_ns) CLKR = clock_running ? ~CLKR : 1'b0;

    fdac modulator (
        .CLKR(CLKR), .EN(EN), .TUNESEL(TUNESEL), .FCW(FCW), .FCW_LOAD(FCW_LOAD),
        .SD_MODE(SD_MODE), .THERM(THERM), .BIN(BIN), .FCW_ACK(FCW_ACK), .DAC_MODE(DAC_MODE)
    );

    // decoded code, -1 for a bad thermometer code
    integer units;
    integer code;
    always @* begin
        units = $countones(THERM);
        if ($isunknown(THERM) || $isunknown(BIN) || THERM != (63'h1 << units) - 63'h1) code = -1;
        else code = 16 * units + BIN;
    end

    // monitors
    longint code_sum = 0;
    longint dac_edges = 0;
    integer code_min = 2000;
    integer code_max = -2000;
    integer bad_codes = 0;
    integer stray_changes = 0;
    // DAC edge seen, pulsed once its code is sampled
    logic   dac_sample = 1'b0;

    always @(posedge measuring) begin
        code_sum = 0;
        dac_edges = 0;
        code_min = 2000;
        code_max = -2000;
        bad_codes = 0;
        stray_changes = 0;
    end

    // CLKR edges since EN rose, and the DAC edges among them
    integer  clkr_edges = 0;
    realtime dac_edge_time = -1.0e9;
    always @(posedge EN) clkr_edges = 0;
    always @(posedge CLKR) begin
        if (EN === 1'b1) begin
            clkr_edges = clkr_edges + 1;
            if (DAC_MODE === 1'b1 && (clkr_edges - 1) % DIVIDE == 0) begin
                dac_edge_time = $realtime;
                #(SETTLE_NS);
                if (measuring && EN === 1'b1) begin
                    code_sum = code_sum + code;
                    dac_edges = dac_edges + 1;
                    if (code < code_min) code_min = code;
                    if (code > code_max) code_max = code;
                    if (code < 1 || code > 1023) bad_codes = bad_codes + 1;
                end
                dac_sample = 1'b1;
                #1 dac_sample = 1'b0;
            end
        end
    end

    // outputs change only just after a DAC edge while EN is high
    always @(THERM or BIN or FCW_ACK or DAC_MODE) begin
        if (measuring && EN === 1'b1 && $realtime > dac_edge_time + SETTLE_NS)
            stray_changes = stray_changes + 1;
    end

endmodule
