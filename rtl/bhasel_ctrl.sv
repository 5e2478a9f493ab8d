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
        IDLE        = 4'd0,
        SHORT_RUN_P = 4'd1,
        SHORT_P     = 4'd2,
        SHORT_RUN_N = 4'd3,
        SHORT_N     = 4'd4,
        TAIL        = 4'd5,
        TAIL_REF    = 4'd6,
        OUT_RUN_P   = 4'd7,
        OUT_P       = 4'd8,
        OUT_RUN_N   = 4'd9,
        OUT_N       = 4'd10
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
            IDLE:        state_next = SHORT_RUN_P;
            SHORT_RUN_P: state_next = SHORT_P;
            SHORT_P:     state_next = SHORT_RUN_N;
            SHORT_RUN_N: state_next = SHORT_N;
            SHORT_N:     state_next = TAIL;
            TAIL:        state_next = TAIL_REF;
            TAIL_REF:    state_next = OUT_RUN_P;
            OUT_RUN_P:   state_next = OUT_P;
            OUT_P:       state_next = OUT_RUN_N;
            OUT_RUN_N:   state_next = OUT_N;
            default:     state_next = IDLE;
        endcase
    end

    // -------------------------------------------------------------------------
    // Output decode
    // -------------------------------------------------------------------------
    function automatic decode_t decode(input state_t s);
        case (s)
            SHORT_RUN_P, SHORT_RUN_N: decode = 5'b1_0_0_00;
            SHORT_P:                  decode = 5'b1_1_1_00;
            SHORT_N:                  decode = 5'b1_1_1_01;
            TAIL:                     decode = 5'b1_1_1_10;
            TAIL_REF:                 decode = 5'b1_1_1_11;
            OUT_P:                    decode = 5'b0_1_1_00;
            OUT_N:                    decode = 5'b0_1_1_01;
            default:                  decode = 5'b0_0_0_00;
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
