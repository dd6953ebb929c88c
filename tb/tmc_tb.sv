// Test-mode controller bench
//
// Self-checking bench around the hingeramp real-number model and tmc.
// Every case prints "case NAME: pass" or "case NAME: MISS"; the run ends with
// "tmc_tb failures = N", the number of failed checks. All waits are bounded
// by reference cycles or by simulated time.
`timescale 1ns / 1ps

module tmc_tb;

    // design law of the model at its defaults
    localparam real LAW_HZ_PER_V = 22.6e-6 / 1.6e-12;
    localparam int NREF = 1024;
    // longest measurement: arm, window, timeout, frame and synchronisers
    localparam int RESULT_BOUND_CYCLES = 3300;
    localparam real SETTLE_NS = 150000.0;

    // stimulus
    reg         REF_CLK = 1'b0;
    reg         RST_N = 1'b0;
    reg         TEST = 1'b0;
    reg         EN = 1'b0;
    reg  [15:0] LIMIT_LO = 16'd0;
    reg  [15:0] LIMIT_HI = 16'hFFFF;
    real        vtune = 0.0;
    real        vdd = 1.8;
    real        temp = 27.0;
    real        ref_half_ns = 10.0;
    wire        OSC_CLK;
    wire        SDO;
    wire        DONE;

    // reference clock
    always #(ref_half_ns) REF_CLK = ~REF_CLK;

    hingeramp_model oscillator (
        .EN(EN), .VTUNE(vtune), .VDD(vdd), .TEMP(temp), .CLK(OSC_CLK)
    );

    tmc controller (
        .REF_CLK(REF_CLK), .RST_N(RST_N), .TEST(TEST), .OSC_CLK(OSC_CLK),
        .LIMIT_LO(LIMIT_LO), .LIMIT_HI(LIMIT_HI), .SDO(SDO), .DONE(DONE)
    );

    // SDO as a tester samples it, on REF_CLK rising edges
    reg [17:0] sdo_history = '0;
    always @(posedge REF_CLK) sdo_history <= {sdo_history[16:0], SDO};

    // bookkeeping
    integer failures = 0;
    integer case_failures = 0;
    string  case_name;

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
            $display("  miss in %s: %s", case_name, what);
        end
    endtask

    function automatic real expected_count(input real v);
        expected_count = LAW_HZ_PER_V * v * NREF * 2.0 * ref_half_ns * 1e-9;
        if (expected_count > 65535.0) expected_count = 65535.0;
    endfunction

    function automatic bit near(input integer count, input real expected, input real tolerance);
        near = ($itor(count) >= expected - tolerance) && ($itor(count) <= expected + tolerance);
    endfunction

    task automatic cycles(input integer n);
        repeat (n) @(negedge REF_CLK);
    endtask

    task automatic set_vtune(input real v, input bit settle);
        vtune = v;
        if (settle) #(SETTLE_NS);
    endtask

    task automatic set_limits(input integer low, input integer high);
        LIMIT_LO = low[15:0];
        LIMIT_HI = high[15:0];
    endtask

    // raise TEST from low
    task automatic start_measurement;
        TEST = 1'b0;
        cycles(4);
        TEST = 1'b1;
    endtask

    // wait for DONE and read the frame
    task automatic wait_result(output integer count, output bit pass, output bit finished);
        integer waited;
        bit cleared;
        finished = 1'b0;
        count = -1;
        pass = 1'b0;
        // DONE of the last measurement clears first
        cleared = 1'b0;
        for (waited = 0; waited < 8 && !cleared; waited = waited + 1) begin
            if (DONE === 1'b0) cleared = 1'b1;
            else @(negedge REF_CLK);
        end
        check(cleared, "DONE low within 8 cycles of TEST");
        for (waited = 0; waited < RESULT_BOUND_CYCLES && !finished; waited = waited + 1) begin
            @(negedge REF_CLK);
            if (DONE === 1'b1) finished = 1'b1;
        end
        check(finished, "DONE within the bound");
        if (finished) begin
            count = sdo_history[16:1];
            pass = sdo_history[0];
            check(sdo_history[17] === 1'b0, "SDO low before the frame");
            check(SDO === pass, "SDO holds the pass flag while DONE is high");
            check(^sdo_history[16:0] !== 1'bx, "frame bits known");
        end
    endtask

    task automatic measure(output integer count, output bit pass);
        bit finished;
        start_measurement();
        wait_result(count, pass, finished);
        TEST = 1'b0;
        cycles(4);
    endtask

    // one measurement against the model law
    task automatic expect_count(input real v, input real tolerance, input string what,
                                output integer count, output bit pass);
        real expected;
        expected = expected_count(v);
        measure(count, pass);
        check(near(count, expected, tolerance),
              $sformatf("%s: count %0d, law %0.2f", what, count, expected));
    endtask

    task automatic reset_controller;
        RST_N = 1'b0;
        cycles(4);
        RST_N = 1'b1;
        cycles(4);
    endtask

    // six retries of a stopped oscillator fail, through the token's wrap; then it restarts
    task automatic retry_stopped_then_restart;
        integer count;
        bit     pass;
        for (int retry = 1; retry <= 6; retry = retry + 1) begin
            measure(count, pass);
            check(pass === 1'b0 && count == 0,
                  $sformatf("retry %0d: count %0d pass %0b", retry, count, pass));
        end
        EN = 1'b1;
        #(2000.0);
        measure(count, pass);
        check(pass === 1'b1, "passes again once restarted");
    endtask

    // oscillator stopped 300 cycles into the window, restarted after stopped_cycles
    task automatic stop_and_restart(input string name, input integer stopped_cycles, input real expected);
        integer count;
        bit     pass;
        bit     finished;
        begin_case(name);
        start_measurement();
        cycles(300);
        EN = 1'b0;
        cycles(stopped_cycles);
        EN = 1'b1;
        wait_result(count, pass, finished);
        TEST = 1'b0;
        cycles(4);
        check(count > 0 && $itor(count) < expected - 20.0,
              $sformatf("partial count %0d answered", count));
        check(pass === 1'b0, "partial count fails");
        measure(count, pass);
        check(pass === 1'b1, "next measurement passes");
        end_case();
    endtask

    integer count;
    integer first_count;
    integer second_count;
    integer waited;
    bit     pass;
    bit     finished;
    bit     stayed;
    real    gain;
    real    expected;

    initial begin
        // power up, oscillator running, tap settled
        EN = 1'b1;
        set_vtune(0.5, 1'b1);
        reset_controller();

        begin_case("pass_within_limits");
        expected = expected_count(0.5);
        set_limits($rtoi(expected) - 8, $rtoi(expected) + 8);
        expect_count(0.5, 2.0, "7 MHz at 50 MHz", count, pass);
        check(pass === 1'b1, "pass flag set");
        end_case();

        begin_case("fail_below_limit");
        set_limits($rtoi(expected) + 20, 1000);
        expect_count(0.5, 2.0, "7 MHz at 50 MHz", count, pass);
        check(pass === 1'b0, "pass flag clear");
        end_case();

        begin_case("fail_above_limit");
        set_limits(0, $rtoi(expected) - 20);
        expect_count(0.5, 2.0, "7 MHz at 50 MHz", count, pass);
        check(pass === 1'b0, "pass flag clear");
        end_case();

        begin_case("limits_inclusive");
        measure(first_count, pass);
        set_limits(first_count - 1, first_count + 1);
        measure(count, pass);
        check(pass === ((count >= first_count - 1) && (count <= first_count + 1)),
              $sformatf("pass flag %0b for count %0d in [%0d, %0d]", pass, count,
                        first_count - 1, first_count + 1));
        set_limits(count, count);
        measure(second_count, pass);
        check(pass === (second_count == count), "single-value window");
        end_case();

        begin_case("counter_saturation");
        ref_half_ns = 5000.0;
        set_vtune(1.0, 1'b1);
        set_limits(65535, 65535);
        measure(count, pass);
        check(count == 65535, $sformatf("count %0d saturates at 65535", count));
        check(pass === 1'b1, "saturated count passes a 65535 limit");
        ref_half_ns = 10.0;
        set_vtune(0.5, 1'b1);
        end_case();

        begin_case("dead_oscillator_fails");
        EN = 1'b0;
        reset_controller();
        set_limits(0, 65535);
        measure(count, pass);
        check(count == 0, $sformatf("count %0d reads 0", count));
        check(pass === 1'b0, "pass flag clear although 0 is within the limits");
        EN = 1'b1;
        #(2000.0);
        end_case();

        // the token cycles all the way round while the oscillator is stopped
        begin_case("stopped_idle_retry_token_cycle");
        set_limits($rtoi(expected) - 8, $rtoi(expected) + 8);
        measure(count, pass);
        check(pass === 1'b1, "good part passes before the stop");
        EN = 1'b0;
        retry_stopped_then_restart();
        end_case();

        begin_case("stopped_in_window_retry_token_cycle");
        start_measurement();
        cycles(500);
        EN = 1'b0;
        wait_result(count, pass, finished);
        TEST = 1'b0;
        check(pass === 1'b0 && count == 0, $sformatf("stopped measurement: count %0d pass %0b", count, pass));
        retry_stopped_then_restart();
        end_case();

        stop_and_restart("stopped_and_restarted_in_window", 300, expected);
        stop_and_restart("restarted_after_window_end", 1024, expected);

        begin_case("reference_25x_oscillator");
        set_limits(0, 65535);
        set_vtune(2.0e6 / LAW_HZ_PER_V, 1'b1);
        expect_count(vtune, 2.0, "2 MHz at 50 MHz", count, pass);
        check(pass === 1'b1, "answered and passes");
        end_case();

        begin_case("reference_100x_oscillator");
        set_vtune(0.5e6 / LAW_HZ_PER_V, 1'b1);
        expect_count(vtune, 2.0, "500 kHz at 50 MHz", count, pass);
        check(pass === 1'b1, "answered and passes");
        end_case();

        begin_case("slowest_good_part_150khz");
        set_vtune(150.0e3 / LAW_HZ_PER_V, 1'b1);
        expect_count(vtune, 1.5, "150 kHz at 50 MHz", count, pass);
        check(count > 0 && pass === 1'b1, "answers instead of timing out");
        end_case();

        // the oscillator domain leaves reset only on OSC_CLK edges
        begin_case("slowest_part_right_after_reset");
        reset_controller();
        expect_count(vtune, 1.5, "150 kHz at 50 MHz after reset", count, pass);
        check(count > 0 && pass === 1'b1, "answers instead of timing out");
        end_case();

        begin_case("gain_two_levels_settled");
        set_vtune(0.3, 1'b1);
        measure(first_count, pass);
        set_vtune(0.7, 1'b1);
        measure(second_count, pass);
        gain = (second_count - first_count) * 50.0e6 / (NREF * 0.4);
        $display("  settled gain %0.3f MHz/V, law %0.3f MHz/V", gain * 1e-6, LAW_HZ_PER_V * 1e-6);
        check(gain > 0.97 * LAW_HZ_PER_V && gain < 1.03 * LAW_HZ_PER_V, "gain within 3 % of the law");
        end_case();

        begin_case("gain_two_levels_no_wait_reads_low");
        set_vtune(0.3, 1'b1);
        measure(first_count, pass);
        set_vtune(0.7, 1'b0);
        measure(second_count, pass);
        gain = (second_count - first_count) * 50.0e6 / (NREF * 0.4);
        $display("  unsettled gain %0.3f MHz/V, %0.1f %% low", gain * 1e-6,
                 100.0 * (1.0 - gain / LAW_HZ_PER_V));
        check(gain < 0.9 * LAW_HZ_PER_V, "reading without the wait is more than 10 % low");
        set_vtune(0.5, 1'b1);
        end_case();

        begin_case("test_raised_again_during_measurement");
        set_limits($rtoi(expected) - 8, $rtoi(expected) + 8);
        start_measurement();
        cycles(50);
        TEST = 1'b0;
        cycles(400);
        TEST = 1'b1;
        wait_result(count, pass, finished);
        check(pass === 1'b1 && near(count, expected, 2.0), $sformatf("count %0d of the first start", count));
        // TEST still high: nothing restarts
        stayed = 1'b1;
        for (waited = 0; waited < RESULT_BOUND_CYCLES; waited = waited + 1) begin
            @(negedge REF_CLK);
            if (DONE !== 1'b1) stayed = 1'b0;
        end
        check(stayed, "DONE stays high while TEST stays high");
        measure(count, pass);
        check(pass === 1'b1, "a new rise measures again");
        end_case();

        begin_case("done_clears_on_next_start");
        start_measurement();
        cycles(6);
        check(DONE === 1'b0 && SDO === 1'b0, "DONE and SDO low within 6 cycles of TEST");
        wait_result(count, pass, finished);
        TEST = 1'b0;
        cycles(4);
        check(pass === 1'b1, "measurement completes");
        end_case();

        begin_case("reset_during_window");
        start_measurement();
        cycles(500);
        #(3.0);
        RST_N = 1'b0;
        #(1.0);
        check(DONE === 1'b0 && SDO === 1'b0, "outputs low at once");
        TEST = 1'b0;
        cycles(4);
        RST_N = 1'b1;
        cycles(4);
        measure(count, pass);
        check(pass === 1'b1 && near(count, expected, 2.0), $sformatf("count %0d after reset", count));
        end_case();

        begin_case("test_high_at_reset_release");
        RST_N = 1'b0;
        TEST = 1'b1;
        cycles(4);
        RST_N = 1'b1;
        stayed = 1'b1;
        for (waited = 0; waited < RESULT_BOUND_CYCLES; waited = waited + 1) begin
            @(negedge REF_CLK);
            if (DONE !== 1'b0) stayed = 1'b0;
        end
        check(stayed, "no measurement without a rising edge");
        measure(count, pass);
        check(pass === 1'b1, "a rising edge then measures");
        end_case();

        $display("tmc_tb failures = %0d", failures);
        $finish;
    end

endmodule
