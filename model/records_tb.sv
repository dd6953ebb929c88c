// hingeramp model records
//
// Compiled by hingeramp/model_records.py with a corner's fit.svh on the include path.
// Prints, one line each: the law over VTUNE, frequency against supply and against
// temperature at the 6 MHz setting, and the period jitter over 10,000 periods.
`timescale 1ns / 1ps
`include "fit.svh"

module records_tb;
    parameter real VDD_V = 1.8;
    parameter real TEMP_C = 27.0;
    parameter integer LAW_PERIODS = 200;
    parameter integer JITTER_PERIODS = 10000;

    real vtune;
    real vdd;
    real temp;
    reg  enable;
    wire clk;

    hingeramp_model `HINGERAMP_FIT oscillator (
        .EN(enable), .VTUNE(vtune), .VDD(vdd), .TEMP(temp), .CLK(clk));

    // mean frequency over a number of periods
    task automatic frequency(input integer periods, output real hertz);
        realtime first;
        @(posedge clk) first = $realtime;
        repeat (periods) @(posedge clk);
        hertz = periods / (($realtime - first) * 1e-9);
    endtask

    real hertz;
    real period;
    real sum;
    real square;
    realtime last;
    integer step;

    initial begin
        vdd = VDD_V;
        temp = TEMP_C;
        vtune = 0.0;
        enable = 1'b0;
        #1000 enable = 1'b1;

        // law, 150 us after each VTUNE step
        for (step = 0; step <= 50; step = step + 1) begin
            vtune = 0.025 * step;
            #150000 frequency(LAW_PERIODS, hertz);
            $display("law,%.4f,%.9g", vtune, hertz);
        end

        // supply at the 6 MHz setting
        vtune = 0.4286;
        #150000;
        for (step = 0; step <= 4; step = step + 1) begin
            vdd = 1.62 + 0.09 * step;
            frequency(LAW_PERIODS, hertz);
            $display("supply,%.4f,%.9g", vdd, hertz);
        end
        vdd = VDD_V;

        // temperature at the 6 MHz setting
        for (step = 0; step <= 5; step = step + 1) begin
            temp = -40.0 + 33.0 * step;
            frequency(LAW_PERIODS, hertz);
            $display("temp,%.4f,%.9g", temp, hertz);
        end
        temp = TEMP_C;

        // period jitter at the 6 MHz setting
        sum = 0.0;
        square = 0.0;
        @(posedge clk) last = $realtime;
        repeat (JITTER_PERIODS) begin
            @(posedge clk);
            period = ($realtime - last) * 1e-9;
            last = $realtime;
            sum = sum + period;
            square = square + period * period;
        end
        period = sum / JITTER_PERIODS;
        $display("jitter,%.9g,%.9g", period, $sqrt(square / JITTER_PERIODS - period * period));
        $finish;
    end
endmodule
