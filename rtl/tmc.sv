// hingeramp test-mode controller
//
// Start:     a rising TEST, synchronised to REF_CLK, starts a measurement with
//            the next token and clears DONE and SDO. A TEST rise during a
//            measurement is ignored. A TEST already high when reset releases
//            starts nothing: TEST must rise.
// Window:    a four-phase request to the OSC_CLK domain. It opens once that
//            domain is out of reset and shows the last window closed (else,
//            after 1024 REF_CLK cycles, the result is count 0, pass 0), and
//            stays open for exactly 1024 REF_CLK cycles. OSC_CLK rising edges
//            are counted while the synchronised window is high, saturating
//            at 65535.
// Token:     2-bit Gray code, one bit changing per measurement, so it crosses
//            through per-bit two-flop synchronisers. The oscillator domain
//            echoes the window and the token. A result counts only if, in
//            this measurement, the echo was seen high and then low with this
//            measurement's token; a frozen echo never passes, also when the
//            token comes round again.
// Timeout:   no result within 1024 REF_CLK cycles of the window's end gives
//            count 0 and pass 0.
// Frame:     SDO is low from the start until the frame. On 17 successive
//            REF_CLK rising edges SDO then takes count[15] down to count[0]
//            and then the pass flag (LIMIT_LO <= count <= LIMIT_HI); DONE rises
//            on the next rising edge. A tester sampling SDO on REF_CLK rising
//            edges reads the frame on the 17 edges ending with the one on
//            which DONE rises. DONE stays high, SDO holding the pass flag,
//            until the next TEST rise or RST_N.
// Reset:     RST_N asserts asynchronously in both domains and releases through
//            two flops of each domain's clock. A stopped OSC_CLK keeps its
//            domain in reset, which reads as an oscillator that never answers.
// Crossing:  each two-flop synchroniser is NAME_capture, which may go
//            metastable, then NAME_synced, the only one logic reads. The
//            count is bundled data: frozen before the echo falls and read
//            by REF_CLK only after the synchronised echo is low. The two
//            clocks are asynchronous to each other for timing.

module tmc (
    input  wire        REF_CLK,
    input  wire        RST_N,
    input  wire        TEST,
    input  wire        OSC_CLK,
    input  wire [15:0] LIMIT_LO,
    input  wire [15:0] LIMIT_HI,
    output reg         SDO,
    output reg         DONE
);

    localparam int WINDOW_CYCLES = 1024;
    localparam int TIMEOUT_CYCLES = 1024;
    localparam int FRAME_BITS = 17;
    localparam logic [15:0] COUNT_FULL = 16'hFFFF;

    // controller states
    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        ARM      = 3'd1,
        OPEN     = 3'd2,
        CLOSE    = 3'd3,
        SHIFT    = 3'd4,
        FINISHED = 3'd5
    } state_t;

    // ------------------------------------------------------------------
    // reference domain
    // ------------------------------------------------------------------

    // reset release synchroniser
    logic ref_reset_capture;
    logic ref_reset_n;
    always_ff @(posedge REF_CLK or negedge RST_N) begin
        if (!RST_N) begin
            ref_reset_capture <= 1'b0;
            ref_reset_n <= 1'b0;
        end else begin
            ref_reset_capture <= 1'b1;
            ref_reset_n <= ref_reset_capture;
        end
    end

    // TEST synchroniser and rising edge; reset high so that a TEST already
    // high at reset release is not taken for a rising edge
    logic test_capture;
    logic test_synced;
    logic test_previous;
    always_ff @(posedge REF_CLK or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            test_capture <= 1'b1;
            test_synced <= 1'b1;
            test_previous <= 1'b1;
        end else begin
            test_capture <= TEST;
            test_synced <= test_capture;
            test_previous <= test_synced;
        end
    end
    wire test_rise = test_synced & ~test_previous;

    // signals crossing between the domains
    logic        window;
    logic [1:0]  token;
    logic        echo;
    logic        osc_ready;
    logic [1:0]  echo_token;
    logic [15:0] osc_count;

    // echo synchroniser, reference side
    logic       echo_capture;
    logic       echo_synced;
    logic       ready_capture;
    logic       ready_synced;
    logic [1:0] echo_token_capture;
    logic [1:0] echo_token_synced;
    always_ff @(posedge REF_CLK or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            echo_capture <= 1'b0;
            echo_synced <= 1'b0;
            ready_capture <= 1'b0;
            ready_synced <= 1'b0;
            echo_token_capture <= 2'b00;
            echo_token_synced <= 2'b00;
        end else begin
            echo_capture <= echo;
            echo_synced <= echo_capture;
            ready_capture <= osc_ready;
            ready_synced <= ready_capture;
            echo_token_capture <= echo_token;
            echo_token_synced <= echo_token_capture;
        end
    end
    wire echo_matches = (echo_token_synced == token);

    // measurement sequence
    state_t      state;
    logic [9:0]  timer;
    logic        opened;
    logic        pass_flag;
    logic [16:0] frame;
    logic [4:0]  bit_index;

    wire timer_expired = (timer == 10'(TIMEOUT_CYCLES - 1));
    wire window_complete = (timer == 10'(WINDOW_CYCLES - 1));
    wire result_ready = opened && !echo_synced && echo_matches;
    wire count_passes = (LIMIT_LO <= osc_count) && (osc_count <= LIMIT_HI);

    always_ff @(posedge REF_CLK or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            state <= IDLE;
            timer <= '0;
            window <= 1'b0;
            token <= 2'b00;
            opened <= 1'b0;
            pass_flag <= 1'b0;
            frame <= '0;
            bit_index <= '0;
            SDO <= 1'b0;
            DONE <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (test_rise) begin
                        // next Gray token
                        token <= {token[0], ~token[1]};
                        opened <= 1'b0;
                        timer <= '0;
                        SDO <= 1'b0;
                        DONE <= 1'b0;
                        state <= ARM;
                    end
                end

                // wait for the oscillator domain to be ready and idle
                ARM: begin
                    if (ready_synced && !echo_synced) begin
                        window <= 1'b1;
                        timer <= '0;
                        state <= OPEN;
                    end else if (timer_expired) begin
                        pass_flag <= 1'b0;
                        frame <= '0;
                        bit_index <= '0;
                        state <= SHIFT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // window of 1024 reference cycles
                OPEN: begin
                    if (echo_synced && echo_matches)
                        opened <= 1'b1;
                    if (window_complete) begin
                        window <= 1'b0;
                        timer <= '0;
                        state <= CLOSE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // wait for the frozen count, or time out
                CLOSE: begin
                    if (echo_synced && echo_matches)
                        opened <= 1'b1;
                    if (result_ready) begin
                        // osc_count has been frozen since before the echo fell
                        pass_flag <= count_passes;
                        frame <= {osc_count, count_passes};
                        bit_index <= '0;
                        state <= SHIFT;
                    end else if (timer_expired) begin
                        pass_flag <= 1'b0;
                        frame <= '0;
                        bit_index <= '0;
                        state <= SHIFT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // count MSB first, then the pass flag
                SHIFT: begin
                    if (bit_index == 5'(FRAME_BITS)) begin
                        DONE <= 1'b1;
                        SDO <= pass_flag;
                        state <= FINISHED;
                    end else begin
                        SDO <= frame[16];
                        frame <= {frame[15:0], 1'b0};
                        bit_index <= bit_index + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // oscillator domain
    // ------------------------------------------------------------------

    // reset release synchroniser
    logic osc_reset_capture;
    logic osc_reset_n;
    always_ff @(posedge OSC_CLK or negedge RST_N) begin
        if (!RST_N) begin
            osc_reset_capture <= 1'b0;
            osc_reset_n <= 1'b0;
        end else begin
            osc_reset_capture <= 1'b1;
            osc_reset_n <= osc_reset_capture;
        end
    end

    // window and token synchronisers, oscillator side
    logic       window_capture;
    logic       window_synced;
    logic       window_previous;
    logic [1:0] token_capture;
    logic [1:0] token_synced;
    always_ff @(posedge OSC_CLK or negedge osc_reset_n) begin
        if (!osc_reset_n) begin
            window_capture <= 1'b0;
            window_synced <= 1'b0;
            window_previous <= 1'b0;
            token_capture <= 2'b00;
            token_synced <= 2'b00;
        end else begin
            window_capture <= window;
            window_synced <= window_capture;
            window_previous <= window_synced;
            token_capture <= token;
            token_synced <= token_capture;
        end
    end

    // echo is the synchronised window itself
    assign echo = window_synced;
    assign osc_ready = osc_reset_n;

    // saturating edge counter, frozen while the window is closed
    always_ff @(posedge OSC_CLK or negedge osc_reset_n) begin
        if (!osc_reset_n) begin
            osc_count <= '0;
            echo_token <= 2'b00;
        end else if (window_synced) begin
            echo_token <= token_synced;
            if (!window_previous)
                osc_count <= 16'd1;
            else if (osc_count != COUNT_FULL)
                osc_count <= osc_count + 1'b1;
        end
    end

endmodule
