// hingeramp real-number model
//
// Charge balance:  f = I1 / Q,  Q = 2 * C2 * VREF
// Tuning current:  I1 = G1 * v + G2 * v^2 + I0,  v = VTUNE through the tap pole
// Conditions:      f scales by (1 + KV * (VDD - VDD0)) * (1 + KT * (TEMP - TEMP0))
// Jitter:          each period is T * (1 + JITTER * n), n normal from a seeded generator
//
// The defaults are the design equations at typical, which the controller's benches
// use. The bench model (hingeramp/model_fit.py) writes a corner's fitted parameters
// as the macro HINGERAMP_FIT in fit.svh. The clock starts on a rising EN, so drive
// EN low before raising it.
`timescale 1ns / 1ps

module hingeramp_model #(
    // I1 = 2 * (VTUNE / 3) / 29.5 kohm
    parameter real I1_GAIN_A_V = 22.6e-6,
    parameter real I1_CURVE_A_V2 = 0.0,
    parameter real I1_OFFSET_A = 0.0,
    // 2 * 2 pF * 0.4 V
    parameter real PACKET_C = 1.6e-12,
    // 300 kohm divider source into 42 pF
    parameter real TAP_TAU_S = 12.6e-6,
    parameter real VDD_NOMINAL_V = 1.8,
    parameter real TEMP_NOMINAL_C = 27.0,
    parameter real SUPPLY_PER_V = 0.0,
    parameter real TEMP_PER_C = 0.0,
    // first CLK rise after EN
    parameter real STARTUP_S = 0.63e-6,
    // CLK high time over the period
    parameter real DUTY = 0.5,
    // relative period jitter, rms
    parameter real JITTER = 0.0,
    parameter integer SEED = 1
) (
    input  wire EN,
    input  real VTUNE,
    input  real VDD,
    input  real TEMP,
    output reg  CLK
);

    // tap pole state
    real tap_v;
    real vtune_held;
    realtime tap_time;
    integer seed;

    function automatic real tap_at(input realtime now);
        real dt;
        dt = (now - tap_time) * 1e-9;
        tap_at = vtune_held + (tap_v - vtune_held) * $exp(-dt / TAP_TAU_S);
    endfunction

    task automatic advance_tap;
        tap_v = tap_at($realtime);
        tap_time = $realtime;
    endtask

    // tuning current and frequency at the tap's present value
    function automatic real tuning_current(input real v);
        real i1;
        i1 = I1_GAIN_A_V * v + I1_CURVE_A_V2 * v * v + I1_OFFSET_A;
        i1 = i1 * (1.0 + SUPPLY_PER_V * (VDD - VDD_NOMINAL_V))
                * (1.0 + TEMP_PER_C * (TEMP - TEMP_NOMINAL_C));
        tuning_current = (i1 > 0.0) ? i1 : 0.0;
    endfunction

    function automatic real frequency_hz(input real v);
        frequency_hz = tuning_current(v) / PACKET_C;
    endfunction

    // $dist_normal returns integers, so draw in parts per million
    function automatic real gaussian;
        gaussian = $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    initial begin
        CLK = 1'b0;
        seed = SEED;
        tap_v = 0.0;
        vtune_held = 0.0;
        tap_time = 0.0;
    end

    // VTUNE change: finish the old segment first
    always @(VTUNE) begin
        advance_tap();
        vtune_held = VTUNE;
    end

    // EN low stops the clock at once and holds CLK low
    always @(negedge EN) begin
        disable running;
        CLK = 1'b0;
    end

    always @(posedge EN) begin : running
        real period_s;
        real f;
        #(STARTUP_S * 1e9);
        forever begin
            advance_tap();
            f = frequency_hz(tap_v);
            if (f <= 0.0) begin
                // no tuning current, no reversal: wait for VTUNE to move
                @(VTUNE);
            end else begin
                period_s = (1.0 + JITTER * gaussian()) / f;
                CLK = 1'b1;
                #(DUTY * period_s * 1e9);
                CLK = 1'b0;
                #((1.0 - DUTY) * period_s * 1e9);
            end
        end
    end

endmodule
