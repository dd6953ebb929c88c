// Frequency-word modulator activity run
//
// Runs fdac at the 12 MHz word (702.5, MASH-1-1, DAC mode) on a 12 MHz
// CLKR and dumps the switching of fdac's nets and of its cells' pins to
// fdac_power.vcd over a window of settled DAC edges, for the timer's power
// report. Run it on the gate-level netlist: the window then holds every pin
// of the routed design, clock buffers included. Prints "activity_ns = T",
// the window's length.
`timescale 1ns / 1ps

module fdac_power_tb;

    localparam real CLKR_HALF_PERIOD_NS = 41.667;
    // CLKR edges before and inside the window
    localparam int SETTLE_EDGES = 400;
    localparam int WINDOW_EDGES = 8192;

    reg        CLKR = 1'b0;
    reg        clock_running = 1'b0;
    // pins driven from the initial block, so that the cells see their edges
    reg        EN;
    reg        TUNESEL;
    reg [23:0] FCW;
    reg        FCW_LOAD;
    reg [1:0]  SD_MODE;
    wire [62:0] THERM;
    wire [3:0]  BIN;
    wire        FCW_ACK;
    wire        DAC_MODE;

    always #(CLKR_HALF_PERIOD_NS) if (clock_running) CLKR = ~CLKR;

    fdac modulator (
        .CLKR(CLKR), .EN(EN), .TUNESEL(TUNESEL), .FCW(FCW), .FCW_LOAD(FCW_LOAD),
        .SD_MODE(SD_MODE), .THERM(THERM), .BIN(BIN), .FCW_ACK(FCW_ACK), .DAC_MODE(DAC_MODE)
    );

    realtime start;

    initial begin
        #1 EN = 1'b0;
        TUNESEL = 1'b1;
        FCW = {10'd702, 14'd8192};
        FCW_LOAD = 1'b0;
        SD_MODE = 2'd2;
        #100 EN = 1'b1;
        #500 clock_running = 1'b1;
        repeat (SETTLE_EDGES) @(posedge CLKR);
        // window from just before a CLKR edge to just before another
        #(CLKR_HALF_PERIOD_NS * 1.5);
        $dumpfile("fdac_power.vcd");
        // the cells' pins are one level below fdac
        $dumpvars(2, modulator);
        start = $realtime;
        repeat (WINDOW_EDGES) @(posedge CLKR);
        #(CLKR_HALF_PERIOD_NS * 1.5);
        if (DAC_MODE !== 1'b1 || ^{THERM, BIN} === 1'bx) begin
            $display("activity run: outputs unknown or not in DAC mode: DAC_MODE %b THERM %h BIN %b", DAC_MODE, THERM, BIN);
            $fatal(1);
        end
        $display("activity_ns = %0.3f", $realtime - start);
        $finish;
    end

endmodule
