// =============================================================================
// ctrl_tb.sv : test controller against its reference sequence
// =============================================================================

module ctrl_tb;

    localparam int STATES = 15;
    localparam int REPORTED = 10;

    logic       tck       = 1'b0;
    logic       trst_n    = 1'b1;
    logic       test_mode = 1'b0;
    logic       test_short;
    logic       test_hold;
    logic       test_en;
    logic [1:0] test_sel;

    bhasel_ctrl dut (
        .tck        (tck),
        .trst_n     (trst_n),
        .test_mode  (test_mode),
        .test_short (test_short),
        .test_hold  (test_hold),
        .test_en    (test_en),
        .test_sel   (test_sel)
    );

    // -------------------------------------------------------------------------
    // Reference sequence
    // -------------------------------------------------------------------------
    string      names [STATES];
    logic       short_of [STATES];
    logic       hold_of [STATES];
    logic       en_of [STATES];
    logic [1:0] sel_of [STATES];

    task automatic row(input int index, input string name, input logic short_value,
                       input logic hold_value, input logic en_value, input logic [1:0] sel_value);
        names[index]    = name;
        short_of[index] = short_value;
        hold_of[index]  = hold_value;
        en_of[index]    = en_value;
        sel_of[index]   = sel_value;
    endtask

    // index in sequence order, short, hold, en, sel
    initial begin
        row(0,  "IDLE",         1'b0, 1'b0, 1'b0, 2'd0);
        row(1,  "SHORT_RUN",    1'b1, 1'b0, 1'b0, 2'd0);
        row(2,  "SHORT_FREEZE", 1'b1, 1'b1, 1'b0, 2'd0);
        row(3,  "SHORT_SETTLE", 1'b1, 1'b1, 1'b1, 2'd0);
        row(4,  "SHORT_P1",     1'b1, 1'b1, 1'b1, 2'd0);
        row(5,  "SHORT_N",      1'b1, 1'b1, 1'b1, 2'd1);
        row(6,  "SHORT_P2",     1'b1, 1'b1, 1'b1, 2'd0);
        row(7,  "TAIL",         1'b1, 1'b1, 1'b1, 2'd2);
        row(8,  "TAIL_REF",     1'b1, 1'b1, 1'b1, 2'd3);
        row(9,  "OUT_RUN",      1'b0, 1'b0, 1'b0, 2'd0);
        row(10, "OUT_FREEZE",   1'b0, 1'b1, 1'b0, 2'd0);
        row(11, "OUT_SETTLE",   1'b0, 1'b1, 1'b1, 2'd0);
        row(12, "OUT_P1",       1'b0, 1'b1, 1'b1, 2'd0);
        row(13, "OUT_N",        1'b0, 1'b1, 1'b1, 2'd1);
        row(14, "OUT_P2",       1'b0, 1'b1, 1'b1, 2'd0);
    end

    // Model state, moved only by the stimulus tasks below
    int state = 0;
    int failures = 0;
    int checks = 0;

    // -------------------------------------------------------------------------
    // Comparison
    // -------------------------------------------------------------------------
    task automatic compare(input string what, input logic [1:0] actual, input logic [1:0] expected);
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0t: %s in %s, test_mode %b, trst_n %b: %0d, expected %0d",
                         $time, what, names[state], test_mode, trst_n, actual, expected);
        end
    endtask

    task automatic check();
        logic gate;
        #1;
        gate = test_mode;
        checks++;
        compare("test_short", {1'b0, test_short}, {1'b0, short_of[state] & gate});
        compare("test_hold",  {1'b0, test_hold},  {1'b0, hold_of[state] & gate});
        compare("test_en",    {1'b0, test_en},    {1'b0, en_of[state] & gate});
        compare("test_sel",   test_sel,           sel_of[state] & {2{gate}});
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic clock();
        #4 tck = 1'b1;
        if (!trst_n)
            state = 0;
        else if (test_mode)
            state = (state + 1) % STATES;
        check();
        #4 tck = 1'b0;
        check();
    endtask

    task automatic set_mode(input logic value);
        #2 test_mode = value;
        check();
    endtask

    task automatic set_reset(input logic value);
        #2 trst_n = value;
        if (!value)
            state = 0;
        check();
    endtask

    task automatic restart();
        set_reset(1'b0);
        set_reset(1'b1);
    endtask

    task automatic walk(input int steps);
        repeat (steps) clock();
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    logic [15:0] lfsr = 16'hACE1;

    task automatic shift();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    endtask

    initial begin
        #1;

        // Two whole loops, through the wrap
        restart();
        set_mode(1'b1);
        walk(2 * STATES);

        // Held in every state
        for (int target = 0; target < STATES; target++) begin
            set_mode(1'b1);
            restart();
            walk(target);
            set_mode(1'b0);
            walk(3);
            set_mode(1'b1);
            walk(STATES);
        end

        // Reset from every state, test_mode high and low
        for (int target = 0; target < STATES; target++) begin
            for (int mode = 1; mode >= 0; mode--) begin
                set_mode(1'b1);
                restart();
                walk(target);
                set_mode(mode[0]);
                set_reset(1'b0);
                walk(2);
                set_mode(!mode[0]);
                set_mode(1'b1);
                set_reset(1'b1);
                walk(STATES);
            end
        end

        // test_mode toggled at random within the sequence, rare resets
        set_mode(1'b1);
        restart();
        repeat (2000) begin
            shift();
            if (lfsr[2:0] == 3'd0)
                set_mode(!test_mode);
            if (lfsr[9:4] == 6'd0)
                restart();
            clock();
            if (lfsr[11])
                set_mode(lfsr[12]);
        end

        $display("%0d checks of every output", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
