// hingeramp model bench for the fit
//
// Compiled by hingeramp/model_fit.py with the corner's fit.svh on the include path.
// Prints the frequency at the 6 MHz setting and at VTUNE = 1.25 V, and the counts of the tester's
// two-level procedure: VTUNE 0.3 V, wait 150 us, count over 1024 reference
// cycles, step to 0.7 V, wait 150 us, count again.
`timescale 1ns / 1ps
`include "fit.svh"

module model_tb;
    parameter real VDD_V = 1.8;
    parameter real TEMP_C = 27.0;
    parameter real REFERENCE_HZ = 1.0e6;
    parameter integer WINDOW_CYCLES = 1024;
    parameter integer PERIODS = 2000;

    real vtune;
    real vdd;
    real temp;
    reg  enable;
    wire clk;

    hingeramp_model `HINGERAMP_FIT oscillator (
        .EN(enable), .VTUNE(vtune), .VDD(vdd), .TEMP(temp), .CLK(clk));

    // reference clock
    reg reference = 1'b0;
    always #(0.5e9 / REFERENCE_HZ) reference = ~reference;

    // edges of CLK within a window of reference cycles
    integer edges;
    reg window = 1'b0;
    always @(posedge clk) if (window) edges = edges + 1;

    task automatic count_window(output integer count);
        @(posedge reference);
        edges = 0;
        window = 1'b1;
        repeat (WINDOW_CYCLES) @(posedge reference);
        window = 1'b0;
        count = edges;
    endtask

    integer count_low;
    integer count_high;
    realtime first;

    initial begin
        vdd = VDD_V;
        temp = TEMP_C;
        enable = 1'b0;

        // 6 MHz setting, tap settled
        vtune = 0.4286;
        #1000 enable = 1'b1;
        #150000;
        @(posedge clk) first = $realtime;
        repeat (PERIODS) @(posedge clk);
        $display("f_6mhz_hz = %.9g", PERIODS / (($realtime - first) * 1e-9));

        // top of the range, tap settled
        vtune = 1.25;
        #150000;
        @(posedge clk) first = $realtime;
        repeat (PERIODS) @(posedge clk);
        $display("f_top_hz = %.9g", PERIODS / (($realtime - first) * 1e-9));

        // tester's two levels
        vtune = 0.3;
        #150000 count_window(count_low);
        vtune = 0.7;
        #150000 count_window(count_high);
        $display("count_low = %0d", count_low);
        $display("count_high = %0d", count_high);
        $display("reference_hz = %.9g", REFERENCE_HZ);
        $display("window_cycles = %0d", WINDOW_CYCLES);
        $finish;
    end
endmodule
