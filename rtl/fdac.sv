// hingeramp frequency-word modulator

// A code of zero stops the oscillator for good, so the code is clamped to
// 1 to 1023 and every output register loads from its pin while EN is low.

module fdac (
    input  wire        CLKD,
    input  wire        EN,
    input  wire [23:0] FCW,
    input  wire        FCW_LOAD,
    input  wire [1:0]  SD_MODE,
    input  wire        TUNESEL,
    output wire [62:0] THERM,
    output wire [3:0]  BIN,
    output wire        FCW_ACK,
    output wire        DAC_ON,
    output wire        VT_OFF
);

    localparam int INTEGER_BITS = 10;
    localparam int FRACTION_BITS = 14;
    localparam int GUARD_BITS = 4;
    localparam int ACCUMULATOR_BITS = FRACTION_BITS + GUARD_BITS;
    localparam int LFSR_BITS = 15;
    localparam logic [LFSR_BITS-1:0] LFSR_SEED = 15'd1;
    localparam int CODE_MIN = 1;
    localparam int CODE_MAX = 1023;

    // clamped code of a sum offset by one
    // The clamp is written with masks, not as a choice between constants:
    // Yosys's opt dropped a constant choice in front of a flop with an
    // asynchronous load (opt -nosdff kept it), and the netlist then gave
    // code 0 for word 0.
    function automatic logic [9:0] clamp_code(input logic [11:0] sum_plus_one);
        logic       low;
        logic       high;
        logic [9:0] unclamped;
        low = (sum_plus_one < 12'(CODE_MIN + 1));
        high = (sum_plus_one > 12'(CODE_MAX + 1));
        unclamped = 10'(sum_plus_one - 12'd1);
        clamp_code = (unclamped & ~{10{low | high}}) | ({10{low}} & 10'(CODE_MIN)) | ({10{high}} & 10'(CODE_MAX));
    endfunction

    // thermometer of the six MSBs
    function automatic logic [62:0] thermometer(input logic [5:0] units);
        for (int unit = 0; unit < 63; unit++)
            thermometer[unit] = (units > 6'(unit));
    endfunction

    // ------------------------------------------------------------------
    // registers loaded while EN is low
    // ------------------------------------------------------------------

    // load synchroniser and echo
    logic load_capture;
    logic load_synced;
    wire  load_seen = (load_synced != FCW_ACK);
    fdac_load_register #(.WIDTH(3)) load_sync (
        .CLK(CLKD), .EN(EN),
        .LOAD_VALUE({3{FCW_LOAD}}),
        .D({FCW_LOAD, load_capture, load_synced}),
        .Q({load_capture, load_synced, FCW_ACK})
    );

    // word register
    logic [23:0] word;
    fdac_load_register #(.WIDTH(24)) word_register (
        .CLK(CLKD), .EN(EN),
        .LOAD_VALUE(FCW),
        .D(load_seen ? FCW : word),
        .Q(word)
    );
    wire [INTEGER_BITS-1:0]  word_integer = word[23:FRACTION_BITS];
    wire [FRACTION_BITS-1:0] word_fraction = word[FRACTION_BITS-1:0];

    // tune path synchroniser and switch
    logic tunesel_capture;
    logic tunesel_synced;
    fdac_load_register #(.WIDTH(4)) tune_path (
        .CLK(CLKD), .EN(EN),
        .LOAD_VALUE({4{TUNESEL}}),
        .D({TUNESEL, tunesel_capture, tunesel_synced | VT_OFF, tunesel_synced & DAC_ON}),
        .Q({tunesel_capture, tunesel_synced, DAC_ON, VT_OFF})
    );

    // ------------------------------------------------------------------
    // modulator, cleared while EN is low
    // ------------------------------------------------------------------

    // mode synchroniser
    logic [1:0] mode_capture;
    logic [1:0] mode;
    always_ff @(posedge CLKD or negedge EN) begin
        if (!EN) begin
            mode_capture <= 2'd0;
            mode <= 2'd0;
        end else begin
            mode_capture <= SD_MODE;
            mode <= mode_capture;
        end
    end
    wire mode_first = (mode == 2'd1);
    wire mode_mash = mode[1];

    // dither LFSR, x^15 + x^14 + 1
    logic [LFSR_BITS-1:0] lfsr;
    always_ff @(posedge CLKD or negedge EN) begin
        if (!EN) lfsr <= LFSR_SEED;
        else lfsr <= {lfsr[LFSR_BITS-2:0], lfsr[14] ^ lfsr[13]};
    end
    wire dither = lfsr[LFSR_BITS-1];

    // first and second accumulators
    logic [ACCUMULATOR_BITS-1:0] first_accumulator;
    logic [ACCUMULATOR_BITS-1:0] second_accumulator;
    logic                        second_carry_previous;
    wire  [ACCUMULATOR_BITS:0]   first_sum = {1'b0, first_accumulator}
                                           + {1'b0, word_fraction, (GUARD_BITS - 1)'(0), dither};
    wire  [ACCUMULATOR_BITS-1:0] first_residue = first_sum[ACCUMULATOR_BITS-1:0];
    wire                         first_carry = first_sum[ACCUMULATOR_BITS];
    wire  [ACCUMULATOR_BITS:0]   second_sum = {1'b0, second_accumulator} + {1'b0, first_residue};
    wire                         second_carry = second_sum[ACCUMULATOR_BITS];
    always_ff @(posedge CLKD or negedge EN) begin
        if (!EN) begin
            first_accumulator <= '0;
            second_accumulator <= '0;
            second_carry_previous <= 1'b0;
        end else begin
            first_accumulator <= first_residue;
            second_accumulator <= second_sum[ACCUMULATOR_BITS-1:0];
            second_carry_previous <= second_carry;
        end
    end

    // modulated code plus one, never below zero
    logic [11:0] modulated_plus_one;
    always_comb begin
        modulated_plus_one = 12'(word_integer) + 12'd1;
        if (mode_first)
            modulated_plus_one = modulated_plus_one + 12'(first_carry);
        else if (mode_mash)
            modulated_plus_one = modulated_plus_one + 12'(first_carry) + 12'(second_carry)
                               - 12'(second_carry_previous);
    end
    wire [9:0] code = clamp_code(modulated_plus_one);

    // ------------------------------------------------------------------
    // decoder outputs, loaded with the word's integer part while EN is low
    // ------------------------------------------------------------------

    wire [9:0] load_code = clamp_code(12'(FCW[23:FRACTION_BITS]) + 12'd1);
    fdac_load_register #(.WIDTH(67)) decoder (
        .CLK(CLKD), .EN(EN),
        .LOAD_VALUE({thermometer(load_code[9:4]), load_code[3:0]}),
        .D({thermometer(code[9:4]), code[3:0]}),
        .Q({THERM, BIN})
    );

endmodule

// Register with an asynchronous load while EN is low
//
// One asynchronous load a flop, which synthesis maps to a flop with set and
// clear, so that the flop follows LOAD_VALUE while EN is low without a clock.
module fdac_load_register #(
    parameter int WIDTH = 1
) (
    input  wire             CLK,
    input  wire             EN,
    input  wire [WIDTH-1:0] LOAD_VALUE,
    input  wire [WIDTH-1:0] D,
    output reg  [WIDTH-1:0] Q
);

    always @(posedge CLK or negedge EN) begin
        if (!EN) Q <= LOAD_VALUE;
        else Q <= D;
    end

`ifndef SYNTHESIS
    // An edge-triggered process takes LOAD_VALUE at the EN fall only. The
    // mapped set and clear follow it for as long as EN is low, and so does
    // simulation with this process.
    always @(LOAD_VALUE) begin
        if (EN === 1'b0) Q <= LOAD_VALUE;
    end
`endif

endmodule
