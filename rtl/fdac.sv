// hingeramp frequency-word modulator
`timescale 1ns / 1ps

// A code of zero stops the oscillator for good, so the code is clamped to
// 1 to 1023. While EN is low the mode and the code come from latches that
// follow the pins; the first DAC clock edge takes the word over into the
// modulator, and from the second edge on the outputs come from flops.

module fdac #(
    // DAC clock = CLKR / 2^PRESCALE_BITS
    parameter int PRESCALE_BITS = 2
) (
    input  wire        CLKR,
    input  wire        EN,
    input  wire        TUNESEL,
    input  wire [23:0] FCW,
    input  wire        FCW_LOAD,
    input  wire [1:0]  SD_MODE,
    output wire [62:0] THERM,
    output wire [3:0]  BIN,
    output wire        FCW_ACK,
    output wire        DAC_MODE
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
    // Written with masks: Yosys's opt once dropped a choice between constants
    // here and the netlist gave code 0 for word 0 (doc/design_notes.rst).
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
    // configuration latches, transparent while EN is low
    // ------------------------------------------------------------------

    logic        mode_latched;
    logic [1:0]  sd_mode_latched;
    logic [23:0] word_latched;
    logic        load_latched;
    always_latch begin
        if (!EN) begin
            mode_latched = TUNESEL;
            sd_mode_latched = SD_MODE;
            word_latched = FCW;
            load_latched = FCW_LOAD;
        end
    end
    assign DAC_MODE = mode_latched;

    // start code, the latched word's integer part clamped
    wire [9:0] start_code = clamp_code(12'(word_latched[23:FRACTION_BITS]) + 12'd1);

    // ------------------------------------------------------------------
    // DAC clock
    // ------------------------------------------------------------------

    // Runs only while EN is high in DAC mode; every flop of the DAC clock
    // is cleared by its fall.
    wire run = EN & mode_latched;
    wire dac_clock;
    generate
        if (PRESCALE_BITS == 0) begin : undivided
            // CLKR is low while EN is low, so the gate opens between pulses
            assign dac_clock = CLKR & run;
        end else begin : prescaled
            // starts one count below the MSB, so the first CLKR edge is a
            // DAC edge
            localparam logic [PRESCALE_BITS-1:0] START = (1 << (PRESCALE_BITS - 1)) - 1;
            logic [PRESCALE_BITS-1:0] prescaler;
            always_ff @(posedge CLKR or negedge run) begin
                if (!run) prescaler <= START;
                else prescaler <= prescaler + 1'b1;
            end
            // the gate after the register carries the generated clock
            assign dac_clock = prescaler[PRESCALE_BITS-1] & run;
        end
    endgenerate

    // first and second DAC edges
    logic started_first;
    logic started;
    always_ff @(posedge dac_clock or negedge run) begin
        if (!run) begin
            started_first <= 1'b0;
            started <= 1'b0;
        end else begin
            started_first <= 1'b1;
            started <= started_first;
        end
    end

    // ------------------------------------------------------------------
    // word load
    // ------------------------------------------------------------------

    // load synchroniser and echo
    // The first edge takes the latched level, so a toggle while EN was low
    // counts as taken.
    logic load_capture;
    logic load_synced;
    logic load_echo;
    always_ff @(posedge dac_clock) begin
        load_capture <= FCW_LOAD;
        load_synced <= started_first ? load_capture : load_latched;
        load_echo <= started_first ? load_synced : load_latched;
    end
    wire load_seen = (load_synced != load_echo);

    // word register, the latched word on the first edge
    // Clocked only on the edges that load it.
    wire  word_enable = !started_first || load_seen;
    wire  word_clock;
    logic word_enable_latched;
    always_latch begin
        if (!dac_clock) word_enable_latched = word_enable;
    end
    assign word_clock = dac_clock & word_enable_latched;
    logic [23:0] word;
    always_ff @(posedge word_clock or negedge run) begin
        if (!run) word <= '0;
        else word <= started_first ? FCW : word_latched;
    end
    wire [INTEGER_BITS-1:0]  word_integer = word[23:FRACTION_BITS];
    wire [FRACTION_BITS-1:0] word_fraction = word[FRACTION_BITS-1:0];

    // ------------------------------------------------------------------
    // modulator
    // ------------------------------------------------------------------

    wire mode_first = (sd_mode_latched == 2'd1);
    wire mode_mash = sd_mode_latched[1];

    // dither LFSR, x^15 + x^14 + 1
    logic [LFSR_BITS-1:0] lfsr;
    always_ff @(posedge dac_clock or negedge run) begin
        if (!run) lfsr <= LFSR_SEED;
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
    always_ff @(posedge dac_clock or negedge run) begin
        if (!run) begin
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
    wire [9:0] modulated_code = clamp_code(modulated_plus_one);

    // ------------------------------------------------------------------
    // output flops and the start path
    // ------------------------------------------------------------------

    // The flops take the start code on the first edge, so on the second,
    // where the select moves to them, both sides of the select agree.
    wire [9:0] code_next = started_first ? modulated_code : start_code;
    logic [5:0]  units_retimed;
    logic [3:0]  bin_retimed;
    always_ff @(posedge dac_clock) begin
        units_retimed <= code_next[9:4];
        bin_retimed <= code_next[3:0];
    end

    // thermometer flops, clocked only on the edges that change them
    wire  therm_enable = !started_first || (code_next[9:4] != units_retimed);
    wire  therm_clock;
    logic therm_enable_latched;
    always_latch begin
        if (!dac_clock) therm_enable_latched = therm_enable;
    end
    assign therm_clock = dac_clock & therm_enable_latched;
    logic [62:0] therm_retimed;
    always_ff @(posedge therm_clock) therm_retimed <= thermometer(code_next[9:4]);

    assign THERM = started ? therm_retimed : thermometer(start_code[9:4]);
    assign BIN = started ? bin_retimed : start_code[3:0];
    assign FCW_ACK = started ? load_echo : load_latched;

endmodule
