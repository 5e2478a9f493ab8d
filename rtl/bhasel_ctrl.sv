// =============================================================================
// bhasel_ctrl.sv : test controller of the Bhasel S/H
// =============================================================================

module bhasel_ctrl (
    input  logic       tck,
    input  logic       trst_n,
    input  logic       test_mode,
    output logic       test_short,
    output logic       test_hold,
    output logic       test_en,
    output logic [1:0] test_sel
);

    typedef enum logic [3:0] {
        IDLE         = 4'd0,
        SHORT_RUN    = 4'd1,
        SHORT_FREEZE = 4'd2,
        SHORT_SETTLE = 4'd3,
        SHORT_P1     = 4'd4,
        SHORT_N      = 4'd5,
        SHORT_P2     = 4'd6,
        TAIL         = 4'd7,
        TAIL_REF     = 4'd8,
        OUT_RUN      = 4'd9,
        OUT_FREEZE   = 4'd10,
        OUT_SETTLE   = 4'd11,
        OUT_P1       = 4'd12,
        OUT_N        = 4'd13,
        OUT_P2       = 4'd14
    } state_t;

    // short, hold, en, sel[1:0]
    typedef logic [4:0] decode_t;

    state_t  state;
    state_t  state_next;
    decode_t decode_q;

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_comb begin
        case (state)
            IDLE:         state_next = SHORT_RUN;
            SHORT_RUN:    state_next = SHORT_FREEZE;
            SHORT_FREEZE: state_next = SHORT_SETTLE;
            SHORT_SETTLE: state_next = SHORT_P1;
            SHORT_P1:     state_next = SHORT_N;
            SHORT_N:      state_next = SHORT_P2;
            SHORT_P2:     state_next = TAIL;
            TAIL:         state_next = TAIL_REF;
            TAIL_REF:     state_next = OUT_RUN;
            OUT_RUN:      state_next = OUT_FREEZE;
            OUT_FREEZE:   state_next = OUT_SETTLE;
            OUT_SETTLE:   state_next = OUT_P1;
            OUT_P1:       state_next = OUT_N;
            OUT_N:        state_next = OUT_P2;
            default:      state_next = IDLE;
        endcase
    end

    // -------------------------------------------------------------------------
    // Output decode
    // -------------------------------------------------------------------------
    // Hold is asserted one state ahead of en, because the S/H's synchroniser
    // takes up to two S/H clocks to freeze it and the tester's load must only
    // meet a frozen output. The pad then gets one state to settle before
    // outp, outn and outp again are read in the same freeze.
    function automatic decode_t decode(input state_t s);
        case (s)
            SHORT_RUN:                        decode = 5'b1_0_0_00;
            SHORT_FREEZE:                     decode = 5'b1_1_0_00;
            SHORT_SETTLE, SHORT_P1, SHORT_P2: decode = 5'b1_1_1_00;
            SHORT_N:                          decode = 5'b1_1_1_01;
            TAIL:                             decode = 5'b1_1_1_10;
            TAIL_REF:                         decode = 5'b1_1_1_11;
            OUT_FREEZE:                       decode = 5'b0_1_0_00;
            OUT_SETTLE, OUT_P1, OUT_P2:       decode = 5'b0_1_1_00;
            OUT_N:                            decode = 5'b0_1_1_01;
            default:                          decode = 5'b0_0_0_00;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // State and output registers
    // -------------------------------------------------------------------------
    // The decode is registered with the state, so the switches that it drives
    // see one clean edge per step instead of a decode glitch.
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n) begin
            state    <= IDLE;
            decode_q <= '0;
        end else if (test_mode) begin
            state    <= state_next;
            decode_q <= decode(state_next);
        end
    end

    // Normal operation never depends on the reset: test_mode low forces every
    // output low whatever the registers hold.
    assign test_short = decode_q[4] & test_mode;
    assign test_hold  = decode_q[3] & test_mode;
    assign test_en    = decode_q[2] & test_mode;
    assign test_sel   = decode_q[1:0] & {2{test_mode}};

endmodule
