// Frequency-word modulator bench
//
// Self-checking bench of fdac on a 6 MHz divided clock. Every case prints
// "case NAME: pass" or "case NAME: MISS"; the run ends with
// "fdac_tb failures = N", the number of failed checks. A monitor checks at
// every CLKD edge while EN is high that THERM is a thermometer code, that the
// code is within 1 to 1023 and that VT_OFF is never high with DAC_ON low, and
// that no output changes between CLKD edges.
`timescale 1ns / 1ps

module fdac_tb;

    localparam real HALF_PERIOD_NS = 83.333;
    localparam int FRACTION_BITS = 14;
    // cycles of a mean, and its tolerance of 2^-16 in units of 2^-14
    localparam int MEAN_CYCLES = 1 << 18;

    // stimulus
    reg        CLKD = 1'b0;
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
    wire        DAC_ON;
    wire        VT_OFF;

    // divided clock, low while stopped
    always #(HALF_PERIOD_NS) if (clock_running) CLKD = ~CLKD;

    fdac modulator (
        .CLKD(CLKD), .EN(EN), .FCW(FCW), .FCW_LOAD(FCW_LOAD), .SD_MODE(SD_MODE),
        .TUNESEL(TUNESEL), .THERM(THERM), .BIN(BIN), .FCW_ACK(FCW_ACK),
        .DAC_ON(DAC_ON), .VT_OFF(VT_OFF)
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

    // statistics over CLKD edges
    longint code_sum = 0;
    longint code_cycles = 0;
    integer code_min = 2000;
    integer code_max = -2000;
    bit     seen [0:1023];

    task automatic clear_statistics;
        code_sum = 0;
        code_cycles = 0;
        code_min = 2000;
        code_max = -2000;
        for (int value = 0; value < 1024; value++) seen[value] = 1'b0;
    endtask

    // monitor at every edge
    realtime last_edge = 0;
    always @(posedge CLKD) begin
        last_edge = $realtime;
        #1;
        if (EN === 1'b1) begin
            check(code >= 1 && code <= 1023, $sformatf("code %0d at %0t", code, $time));
            check(!(VT_OFF === 1'b1 && DAC_ON !== 1'b1), "VT_OFF high with DAC_ON low");
            code_sum = code_sum + code;
            code_cycles = code_cycles + 1;
            if (code < code_min) code_min = code;
            if (code > code_max) code_max = code;
            if (code >= 0 && code < 1024) seen[code] = 1'b1;
        end
    end

    // outputs change only on a CLKD edge while EN is high
    always @(THERM or BIN or FCW_ACK or DAC_ON or VT_OFF) begin
        if (EN === 1'b1 && $realtime != last_edge)
            check(1'b0, $sformatf("output changed between CLKD edges at %0t", $time));
    end

    task automatic edges(input integer number);
        repeat (number) @(posedge CLKD);
        #2;
    endtask

    // host load: word, toggle, wait for the echo
    task automatic load_word(input [23:0] word, output integer edges_to_ack);
        FCW = word;
        #(HALF_PERIOD_NS / 2);
        FCW_LOAD = ~FCW_LOAD;
        edges_to_ack = 0;
        while (FCW_ACK !== FCW_LOAD && edges_to_ack < 10) begin
            @(posedge CLKD);
            #2;
            edges_to_ack = edges_to_ack + 1;
        end
    endtask

    // enable from a defined state with the clock starting after EN
    task automatic enable(input [23:0] word, input [1:0] mode);
        clock_running = 1'b0;
        CLKD = 1'b0;
        EN = 1'b0;
        FCW = word;
        SD_MODE = mode;
        #100;
        EN = 1'b1;
        #500;
        clock_running = 1'b1;
        edges(4);
    endtask

    // mean of the code against the word, within 2^-16
    task automatic check_mean(input [23:0] word, input [1:0] mode, input string what);
        longint error_scaled;
        enable(word, mode);
        clear_statistics();
        edges(MEAN_CYCLES);
        // sum * 2^14 - cycles * word, in units of 2^-14 per cycle
        error_scaled = code_sum * (1 << FRACTION_BITS) - code_cycles * longint'(word);
        if (error_scaled < 0) error_scaled = -error_scaled;
        $display("  %s: mean error %0.3g of 2^-16 over %0d cycles", what,
                 $itor(error_scaled) * 4.0 / $itor(code_cycles), code_cycles);
        check(error_scaled * 4 <= code_cycles, $sformatf("%s: mean outside 2^-16", what));
    endtask

    integer edges_to_ack;
    integer first_code;
    integer rise_dac;
    integer rise_vt;
    integer fall_dac;
    integer fall_vt;
    integer index;

    initial begin
        clear_statistics();

        // EN low: outputs follow the pins without a clock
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
        #10 check(DAC_ON === 1'b1 && VT_OFF === 1'b1, "EN low, TUNESEL high: DAC_ON and VT_OFF high");
        TUNESEL = 1'b0;
        #10 check(DAC_ON === 1'b0 && VT_OFF === 1'b0, "EN low, TUNESEL low: DAC_ON and VT_OFF low");
        // first codes after enable are the word's
        FCW = word_of(517, 8192);
        SD_MODE = 2'd2;
        #10 EN = 1'b1;
        #500 check(code == 517, $sformatf("EN high, before the first edge: code %0d", code));
        clock_running = 1'b1;
        @(posedge CLKD);
        #2 first_code = code;
        check(first_code == 517, $sformatf("first code after enable %0d", first_code));
        edges(20);
        check(code_min >= 516 && code_max <= 519, "codes after enable within 516 to 519");
        end_case();

        // load and acknowledge
        begin_case("load_ack");
        enable(word_of(200, 0), 2'd0);
        check(code == 200, "word 200 before the load");
        load_word(word_of(640, 0), edges_to_ack);
        check(edges_to_ack >= 2 && edges_to_ack <= 3, $sformatf("FCW_ACK after %0d edges", edges_to_ack));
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

        // modulator off
        begin_case("mode_off");
        enable(word_of(333, 12345), 2'd0);
        clear_statistics();
        edges(1000);
        check(code_min == 333 && code_max == 333, $sformatf("codes %0d to %0d", code_min, code_max));
        end_case();

        // first order: codes k and k + 1
        begin_case("mode_first");
        enable(word_of(333, 12345), 2'd1);
        clear_statistics();
        edges(4000);
        check(code_min == 333 && code_max == 334, $sformatf("codes %0d to %0d", code_min, code_max));
        end_case();

        // MASH-1-1: codes k - 1 to k + 2, all four in use
        begin_case("mode_mash");
        enable(word_of(333, 12345), 2'd2);
        clear_statistics();
        edges(4000);
        check(code_min == 332 && code_max == 335, $sformatf("codes %0d to %0d", code_min, code_max));
        for (index = 332; index <= 335; index++) check(seen[index], $sformatf("code %0d never seen", index));
        end_case();

        // mode 3 behaves as MASH-1-1
        begin_case("mode_three");
        enable(word_of(333, 12345), 2'd3);
        clear_statistics();
        edges(4000);
        check(code_min == 332 && code_max == 335, $sformatf("codes %0d to %0d", code_min, code_max));
        end_case();

        // mean code within 2^-16 of the word
        begin_case("mean_code");
        check_mean(word_of(600, 8192), 2'd1, "600.5 first order");
        check_mean(word_of(2, 16383), 2'd1, "2.99994 first order");
        check_mean(word_of(600, 8192), 2'd2, "600.5 MASH");
        check_mean(word_of(1021, 16383), 2'd2, "1021.99994 MASH");
        check_mean(word_of(750, 5461), 2'd2, "750.333 MASH");
        end_case();

        // clamp at both ends
        begin_case("clamp");
        enable(word_of(0, 0), 2'd2);
        clear_statistics();
        edges(4000);
        check(code_min >= 1 && code_max <= 3, $sformatf("word 0 MASH: codes %0d to %0d", code_min, code_max));
        enable(word_of(1, 0), 2'd2);
        clear_statistics();
        edges(4000);
        check(code_min >= 1 && code_max <= 3, $sformatf("word 1 MASH: codes %0d to %0d", code_min, code_max));
        enable(word_of(1022, 12288), 2'd2);
        clear_statistics();
        edges(4000);
        check(code_min >= 1021 && code_max == 1023, $sformatf("word 1022.75 MASH: codes %0d to %0d", code_min, code_max));
        enable(word_of(1023, 8192), 2'd1);
        clear_statistics();
        edges(4000);
        check(code_min == 1023 && code_max == 1023, $sformatf("word 1023.5 first order: codes %0d to %0d", code_min, code_max));
        enable(word_of(0, 8192), 2'd0);
        clear_statistics();
        edges(100);
        check(code_min == 1 && code_max == 1, $sformatf("word 0.5 off: codes %0d to %0d", code_min, code_max));
        end_case();

        // make-before-break on the divided clock
        begin_case("tunesel_sequence");
        enable(word_of(400, 0), 2'd2);
        #(HALF_PERIOD_NS * 0.7);
        TUNESEL = 1'b1;
        rise_dac = -1;
        rise_vt = -1;
        for (index = 1; index <= 8; index++) begin
            edges(1);
            if (DAC_ON === 1'b1 && rise_dac < 0) rise_dac = index;
            if (VT_OFF === 1'b1 && rise_vt < 0) rise_vt = index;
        end
        check(rise_dac >= 2 && rise_dac <= 3, $sformatf("DAC_ON rose on edge %0d", rise_dac));
        check(rise_vt == rise_dac + 1, $sformatf("VT_OFF rose on edge %0d, DAC_ON on %0d", rise_vt, rise_dac));
        #(HALF_PERIOD_NS * 0.3);
        TUNESEL = 1'b0;
        fall_dac = -1;
        fall_vt = -1;
        for (index = 1; index <= 8; index++) begin
            edges(1);
            if (DAC_ON === 1'b0 && fall_dac < 0) fall_dac = index;
            if (VT_OFF === 1'b0 && fall_vt < 0) fall_vt = index;
        end
        check(fall_vt >= 2 && fall_vt <= 3, $sformatf("VT_OFF fell on edge %0d", fall_vt));
        check(fall_dac == fall_vt + 1, $sformatf("DAC_ON fell on edge %0d, VT_OFF on %0d", fall_dac, fall_vt));
        // pulses of one and two periods keep the order
        for (index = 1; index <= 2; index++) begin
            TUNESEL = 1'b1;
            #(2.0 * HALF_PERIOD_NS * index);
            TUNESEL = 1'b0;
            edges(8);
            check(DAC_ON === 1'b0 && VT_OFF === 1'b0, $sformatf("back to VTUNE after a %0d-period pulse", index));
        end
        end_case();

        // EN low while running reloads without a clock
        begin_case("enable_low_reload");
        enable(word_of(420, 9000), 2'd2);
        TUNESEL = 1'b1;
        edges(6);
        clock_running = 1'b0;
        CLKD = 1'b0;
        EN = 1'b0;
        #10 check(code == 420, $sformatf("EN low: code %0d, word 420.55", code));
        FCW = word_of(88, 0);
        #10 check(code == 88, $sformatf("EN low, word changed to 88: code %0d", code));
        TUNESEL = 1'b0;
        #10 check(DAC_ON === 1'b0 && VT_OFF === 1'b0, "EN low: tune path follows TUNESEL");
        TUNESEL = 1'b1;
        #10 EN = 1'b1;
        #500 clock_running = 1'b1;
        clear_statistics();
        edges(1);
        check(code == 88 && DAC_ON === 1'b1 && VT_OFF === 1'b1,
              $sformatf("first edge after enable: code %0d, DAC_ON %b, VT_OFF %b", code, DAC_ON, VT_OFF));
        end_case();

        clock_running = 1'b0;
        $display("fdac_tb failures = %0d", failures);
        $finish;
    end

endmodule
