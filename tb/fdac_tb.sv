// Frequency-word modulator bench
//
// Self-checking bench of fdac on a 12 MHz CLKR, for the RTL and for the
// flow's gate-level netlist. Every case prints "case NAME: pass" or
// "case NAME: MISS"; the run ends with "fdac_tb failures = N", the number of
// failed checks. The DAC clock is CLKR / DIVIDE inside fdac, and the first
// CLKR edge after EN is its first edge. A monitor samples the outputs
// SETTLE_NS after every DAC edge while EN is high and checks that THERM is a
// thermometer code and the code is within 1 to 1023, and it checks that no
// output changes while EN is high except within SETTLE_NS of a DAC edge.
`timescale 1ns / 1ps

module fdac_tb;

    localparam real CLKR_HALF_PERIOD_NS = 41.667;
    // PRESCALE_BITS = 2 in rtl/fdac.sv
    localparam int  DIVIDE = 4;
    localparam real SETTLE_NS = 20.0;
    localparam int  FRACTION_BITS = 14;
    // DAC edges of a mean, and its tolerance of 2^-16 in units of 2^-14
    localparam int  MEAN_EDGES = 1 << 18;

    // stimulus
    reg        CLKR = 1'b0;
    reg        clock_running = 1'b0;
    // EN starts unknown, so that its first low is an edge
    reg        EN;
    reg [23:0] FCW = 24'd0;
    reg        FCW_LOAD = 1'b0;
    reg [1:0]  SD_MODE = 2'd0;
    reg        TUNESEL = 1'b0;
    wire [62:0] THERM;
    wire [3:0]  BIN;
    wire        FCW_ACK;
    wire        DAC_MODE;

    // raw clock, low while stopped
    always #(CLKR_HALF_PERIOD_NS) if (clock_running) CLKR = ~CLKR;

    fdac modulator (
        .CLKR(CLKR), .EN(EN), .TUNESEL(TUNESEL), .FCW(FCW), .FCW_LOAD(FCW_LOAD),
        .SD_MODE(SD_MODE), .THERM(THERM), .BIN(BIN), .FCW_ACK(FCW_ACK), .DAC_MODE(DAC_MODE)
    );

    // bookkeeping
    integer failures = 0;
    integer case_failures = 0;
    string  case_name = "start";

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
    endtask

    task automatic end_case;
        if (case_failures == 0) $display("case %s: pass", case_name);
        else $display("case %s: MISS (%0d failed checks)", case_name, case_failures);
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            if (case_failures <= 10) $display("  miss in %s: %s", case_name, what);
        end
    endtask

    // word of an integer and a fraction in units of 2^-14
    function automatic [23:0] word_of(input integer whole, input integer fraction);
        word_of = {whole[9:0], fraction[13:0]};
    endfunction

    // code of the outputs, -1 if THERM is no thermometer code
    function automatic integer code_of(input [62:0] therm, input [3:0] bin);
        integer units;
        units = $countones(therm);
        if ($isunknown(therm) || $isunknown(bin) || therm != (63'h1 << units) - 63'h1) code_of = -1;
        else code_of = 16 * units + bin;
    endfunction

    wire integer code = code_of(THERM, BIN);

    // statistics over DAC edges
    longint code_sum = 0;
    longint code_edges = 0;
    integer code_min = 2000;
    integer code_max = -2000;
    bit     seen [0:1023];

    task automatic clear_statistics;
        code_sum = 0;
        code_edges = 0;
        code_min = 2000;
        code_max = -2000;
        for (int value = 0; value < 1024; value++) seen[value] = 1'b0;
    endtask

    // CLKR edges since EN rose, and the DAC edges among them
    integer  clkr_edges = 0;
    realtime dac_edge_time = -1.0e9;
    event    dac_sampled;
    always @(posedge EN) clkr_edges = 0;
    always @(posedge CLKR) begin
        if (EN === 1'b1) begin
            clkr_edges = clkr_edges + 1;
            if (DAC_MODE === 1'b1 && (clkr_edges - 1) % DIVIDE == 0) begin
                dac_edge_time = $realtime;
                #(SETTLE_NS);
                if (EN === 1'b1) begin
                    check(code >= 1 && code <= 1023, $sformatf("code %0d at %0t", code, $time));
                    code_sum = code_sum + code;
                    code_edges = code_edges + 1;
                    if (code < code_min) code_min = code;
                    if (code > code_max) code_max = code;
                    if (code >= 0 && code < 1024) seen[code] = 1'b1;
                end
                -> dac_sampled;
            end
        end
    end

    // outputs change only just after a DAC edge while EN is high
    always @(THERM or BIN or FCW_ACK or DAC_MODE) begin
        if (EN === 1'b1 && $realtime > dac_edge_time + SETTLE_NS)
            check(1'b0, $sformatf("output changed away from a DAC edge at %0t", $time));
    end

    // n DAC edges, outputs settled after the last
    task automatic edges(input integer number);
        repeat (number) @(dac_sampled);
    endtask

    task automatic raw_edges(input integer number);
        repeat (number) @(posedge CLKR);
        #(SETTLE_NS);
    endtask

    // host load: word, toggle, wait for the echo
    task automatic load_word(input [23:0] word, output integer edges_to_ack);
        FCW = word;
        #(CLKR_HALF_PERIOD_NS);
        FCW_LOAD = ~FCW_LOAD;
        edges_to_ack = 0;
        while (FCW_ACK !== FCW_LOAD && edges_to_ack < 10) begin
            edges(1);
            edges_to_ack = edges_to_ack + 1;
        end
    endtask

    // disable, set the pins, enable, start CLKR after EN as the oscillator does
    task automatic enable(input [23:0] word, input [1:0] mode, input bit tunesel = 1'b1);
        clock_running = 1'b0;
        #(2 * CLKR_HALF_PERIOD_NS);
        CLKR = 1'b0;
        EN = 1'b0;
        FCW = word;
        SD_MODE = mode;
        TUNESEL = tunesel;
        #100;
        EN = 1'b1;
        #500;
        clock_running = 1'b1;
    endtask

    // mean of the code against the word, within 2^-16
    task automatic check_mean(input [23:0] word, input [1:0] mode, input string what);
        longint error_scaled;
        enable(word, mode);
        edges(4);
        clear_statistics();
        edges(MEAN_EDGES);
        // sum * 2^14 - edges * word, in units of 2^-14 per edge
        error_scaled = code_sum * (1 << FRACTION_BITS) - code_edges * longint'(word);
        if (error_scaled < 0) error_scaled = -error_scaled;
        $display("  %s: mean error %0.3g of 2^-16 over %0d edges", what,
                 $itor(error_scaled) * 4.0 / $itor(code_edges), code_edges);
        check(code_edges == MEAN_EDGES, $sformatf("%s: %0d edges counted", what, code_edges));
        check(error_scaled * 4 <= code_edges, $sformatf("%s: mean outside 2^-16", what));
    endtask

    // a range of codes over a number of DAC edges
    task automatic check_codes(input [23:0] word, input [1:0] mode, input integer low, input integer high,
                               input string what);
        enable(word, mode);
        edges(2);
        clear_statistics();
        edges(4000);
        check(code_min == low && code_max == high,
              $sformatf("%s: codes %0d to %0d, expected %0d to %0d", what, code_min, code_max, low, high));
    endtask

    integer edges_to_ack;
    integer index;
    integer held_code;

    initial begin
        clear_statistics();

        // EN low: outputs follow the pins through the latches
        begin_case("enable_loading");
        #1 EN = 1'b0;
        FCW = word_of(300, 4096);
        #10 check(code == 300, $sformatf("EN low, word 300.25: code %0d", code));
        FCW = word_of(0, 8000);
        #10 check(code == 1, $sformatf("EN low, word 0.49: code %0d, clamped to 1", code));
        FCW = word_of(1023, 16000);
        #10 check(code == 1023, $sformatf("EN low, word 1023.98: code %0d", code));
        FCW_LOAD = 1'b1;
        #10 check(FCW_ACK === 1'b1, "EN low: FCW_ACK follows FCW_LOAD high");
        FCW_LOAD = 1'b0;
        #10 check(FCW_ACK === 1'b0, "EN low: FCW_ACK follows FCW_LOAD low");
        TUNESEL = 1'b1;
        #10 check(DAC_MODE === 1'b1, "EN low, TUNESEL high: DAC_MODE high");
        TUNESEL = 1'b0;
        #10 check(DAC_MODE === 1'b0, "EN low, TUNESEL low: DAC_MODE low");
        // the word's integer part from EN to the second DAC edge
        FCW = word_of(517, 8192);
        SD_MODE = 2'd2;
        TUNESEL = 1'b1;
        #10 EN = 1'b1;
        #500 check(code == 517, $sformatf("EN high, before the first edge: code %0d", code));
        check(DAC_MODE === 1'b1, "EN high: DAC_MODE held high");
        clock_running = 1'b1;
        edges(1);
        check(code == 517, $sformatf("first DAC edge: code %0d", code));
        edges(20);
        check(code_min >= 516 && code_max <= 519, $sformatf("codes after enable %0d to %0d", code_min, code_max));
        end_case();

        // load and acknowledge
        begin_case("load_ack");
        enable(word_of(200, 0), 2'd0);
        edges(4);
        check(code == 200, $sformatf("word 200 before the load: code %0d", code));
        load_word(word_of(640, 0), edges_to_ack);
        check(edges_to_ack >= 2 && edges_to_ack <= 3, $sformatf("FCW_ACK after %0d DAC edges", edges_to_ack));
        edges(1);
        check(code == 640, $sformatf("code %0d after the load of 640", code));
        // a word without a toggle is not taken
        FCW = word_of(50, 0);
        edges(20);
        check(code == 640, $sformatf("code %0d with FCW changed but no toggle", code));
        load_word(word_of(51, 0), edges_to_ack);
        edges(1);
        check(code == 51, $sformatf("code %0d after the falling toggle", code));
        check(FCW_ACK === FCW_LOAD, "FCW_ACK equals FCW_LOAD");
        end_case();

        // each SD_MODE
        begin_case("modes");
        check_codes(word_of(333, 12345), 2'd0, 333, 333, "off");
        check_codes(word_of(333, 12345), 2'd1, 333, 334, "first order");
        check_codes(word_of(333, 12345), 2'd2, 332, 335, "MASH-1-1");
        for (index = 332; index <= 335; index++) check(seen[index], $sformatf("MASH code %0d never seen", index));
        check_codes(word_of(333, 12345), 2'd3, 332, 335, "mode 3");
        end_case();

        // SD_MODE held from EN rising
        begin_case("sd_mode_held");
        enable(word_of(333, 12345), 2'd0);
        edges(2);
        SD_MODE = 2'd2;
        clear_statistics();
        edges(2000);
        check(code_min == 333 && code_max == 333, $sformatf("SD_MODE changed while running: codes %0d to %0d", code_min, code_max));
        end_case();

        // mean code within 2^-16 of the word
        begin_case("mean_code");
        check_mean(word_of(600, 8192), 2'd1, "600.5 first order");
        check_mean(word_of(2, 16383), 2'd1, "2.99994 first order");
        check_mean(word_of(702, 8192), 2'd2, "702.5 MASH");
        check_mean(word_of(1021, 16383), 2'd2, "1021.99994 MASH");
        check_mean(word_of(750, 5461), 2'd2, "750.333 MASH");
        end_case();

        // clamp at both ends
        begin_case("clamp");
        enable(word_of(0, 0), 2'd2);
        edges(1);
        clear_statistics();
        edges(4000);
        check(code_min >= 1 && code_max <= 3, $sformatf("word 0 MASH: codes %0d to %0d", code_min, code_max));
        enable(word_of(1, 0), 2'd2);
        edges(1);
        clear_statistics();
        edges(4000);
        check(code_min >= 1 && code_max <= 3, $sformatf("word 1 MASH: codes %0d to %0d", code_min, code_max));
        enable(word_of(1022, 12288), 2'd2);
        edges(1);
        clear_statistics();
        edges(4000);
        check(code_min >= 1021 && code_max == 1023, $sformatf("word 1022.75 MASH: codes %0d to %0d", code_min, code_max));
        check_codes(word_of(1023, 8192), 2'd1, 1023, 1023, "word 1023.5 first order");
        check_codes(word_of(0, 8192), 2'd0, 1, 1, "word 0.5 off");
        end_case();

        // TUNESEL held from EN rising
        begin_case("tunesel_held");
        enable(word_of(400, 0), 2'd2);
        edges(3);
        TUNESEL = 1'b0;
        clear_statistics();
        edges(50);
        check(DAC_MODE === 1'b1, "TUNESEL low while running: DAC_MODE fell");
        check(code_edges == 50 && code_min >= 399 && code_max <= 402,
              $sformatf("TUNESEL low while running: %0d edges, codes %0d to %0d", code_edges, code_min, code_max));
        // the next enable in VTUNE mode: no DAC clock, the outputs stand still
        EN = 1'b0;
        #10 check(DAC_MODE === 1'b0, "EN low: DAC_MODE follows TUNESEL low");
        // the pins move once the latches have closed
        EN = 1'b1;
        #10 held_code = code;
        TUNESEL = 1'b1;
        FCW = word_of(800, 0);
        FCW_LOAD = ~FCW_LOAD;
        clear_statistics();
        raw_edges(100);
        check(DAC_MODE === 1'b0, "TUNESEL high while running in VTUNE mode: DAC_MODE rose");
        check(code_edges == 0 && code == held_code && FCW_ACK !== FCW_LOAD,
              $sformatf("VTUNE mode: %0d DAC edges, code %0d against %0d, FCW_ACK %b", code_edges, code, held_code, FCW_ACK));
        // and the one after in DAC mode
        EN = 1'b0;
        #10 check(DAC_MODE === 1'b1 && code == 800 && FCW_ACK === FCW_LOAD,
                  $sformatf("EN low: DAC_MODE %b, code %0d, FCW_ACK %b", DAC_MODE, code, FCW_ACK));
        EN = 1'b1;
        edges(3);
        check(DAC_MODE === 1'b1 && code >= 799 && code <= 802, $sformatf("DAC mode again: code %0d", code));
        end_case();

        // EN low while running reloads without a clock
        begin_case("enable_low_reload");
        enable(word_of(420, 9000), 2'd2);
        edges(6);
        clock_running = 1'b0;
        #(2 * CLKR_HALF_PERIOD_NS);
        CLKR = 1'b0;
        EN = 1'b0;
        #10 check(code == 420, $sformatf("EN low: code %0d, word 420.55", code));
        FCW = word_of(88, 0);
        #10 check(code == 88, $sformatf("EN low, word changed to 88: code %0d", code));
        #10 EN = 1'b1;
        #500 clock_running = 1'b1;
        clear_statistics();
        edges(1);
        check(code == 88 && DAC_MODE === 1'b1, $sformatf("first edge after enable: code %0d, DAC_MODE %b", code, DAC_MODE));
        end_case();

        clock_running = 1'b0;
        $display("fdac_tb failures = %0d", failures);
        $finish;
    end

endmodule
