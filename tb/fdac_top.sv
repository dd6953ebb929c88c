// Frequency-word modulator cocotb top
//
// fdac with the stimulus as variables that cocotb writes, the divided clock
// running here, and monitors that cocotb reads, so that long means cost no
// Python per edge. While measuring is high, every CLKD edge with EN high
// adds the code to code_sum and counts bad thermometer codes, codes outside
// 1 to 1023 and VT_OFF high with DAC_ON low; a rising measuring clears them.
`timescale 1ns / 1ps

module fdac_top;

    // stimulus; EN starts unknown, so that its first low is an edge
    logic        EN;
    logic [23:0] FCW = 24'd0;
    logic        FCW_LOAD = 1'b0;
    logic [1:0]  SD_MODE = 2'd0;
    logic        TUNESEL = 1'b0;
    logic        clock_running = 1'b0;
    logic        measuring = 1'b0;
    real         half_period_ns = 83.333;

    // clock and outputs
    logic        CLKD = 1'b0;
    wire  [62:0] THERM;
    wire  [3:0]  BIN;
    wire         FCW_ACK;
    wire         DAC_ON;
    wire         VT_OFF;

    // divided clock, low while stopped
    always #(half_period_ns) CLKD = clock_running ? ~CLKD : 1'b0;

    fdac modulator (
        .CLKD(CLKD), .EN(EN), .FCW(FCW), .FCW_LOAD(FCW_LOAD), .SD_MODE(SD_MODE),
        .TUNESEL(TUNESEL), .THERM(THERM), .BIN(BIN), .FCW_ACK(FCW_ACK),
        .DAC_ON(DAC_ON), .VT_OFF(VT_OFF)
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
    longint code_cycles = 0;
    integer code_min = 2000;
    integer code_max = -2000;
    integer bad_codes = 0;
    integer order_errors = 0;

    always @(posedge measuring) begin
        code_sum = 0;
        code_cycles = 0;
        code_min = 2000;
        code_max = -2000;
        bad_codes = 0;
        order_errors = 0;
    end

    always @(posedge CLKD) begin
        #1;
        if (measuring && EN === 1'b1) begin
            code_sum = code_sum + code;
            code_cycles = code_cycles + 1;
            if (code < code_min) code_min = code;
            if (code > code_max) code_max = code;
            if (code < 1 || code > 1023) bad_codes = bad_codes + 1;
            if (VT_OFF !== 1'b0 && DAC_ON !== 1'b1) order_errors = order_errors + 1;
        end
    end

endmodule
