// =============================================================================
// ctrl_reset_tb.sv : test controller outputs before and after reset
// =============================================================================

module ctrl_reset_tb;

    localparam int STATES = 15;

    logic       tck       = 1'b0;
    logic       trst_n    = 1'b1;
    logic [1:0] test_mode = 2'b10;

    // short, hold, en, sel[1:0] of each copy
    logic [4:0] outputs [2];

    // Copy 0 comes out of power-up with test_mode low, copy 1 with it high
    for (genvar copy = 0; copy < 2; copy++) begin : copies
        bhasel_ctrl dut (
            .tck        (tck),
            .trst_n     (trst_n),
            .test_mode  (test_mode[copy]),
            .test_short (outputs[copy][4]),
            .test_hold  (outputs[copy][3]),
            .test_en    (outputs[copy][2]),
            .test_sel   (outputs[copy][1:0])
        );
    end

    int unknown_outputs = 0;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic expect_zero(input int copy, input string when);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[copy][bit_index] !== 1'b0) begin
                unknown_outputs++;
                $display("at %0t, %s: copy %0d (test_mode %b) output bit %0d is %b, expected 0",
                         $time, when, copy, test_mode[copy], bit_index, outputs[copy][bit_index]);
            end
    endtask

    task automatic expect_known(input int copy, input string when);
        // Compared with 0 and 1 one at a time, because Icarus 13 returns 1 from
        // $isunknown on a known bit that a loop index selects from an array element.
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[copy][bit_index] !== 1'b0 && outputs[copy][bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("at %0t, %s: copy %0d (test_mode %b) output bit %0d is %b",
                         $time, when, copy, test_mode[copy], bit_index, outputs[copy][bit_index]);
            end
    endtask

    task automatic expect_zero_both(input string when);
        #1;
        expect_zero(0, when);
        expect_zero(1, when);
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic clock();
        #4 tck = 1'b1;
        #4 tck = 1'b0;
    endtask

    task automatic set_reset(input logic value);
        #2 trst_n = value;
    endtask

    task automatic set_modes(input logic [1:0] value);
        #2 test_mode = value;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin

        // No reset yet, test_mode low on copy 0
        #1 expect_zero(0, "power-up");
        repeat (4) begin
            #4 tck = 1'b1;
            #1 expect_zero(0, "clocked with no reset");
            #3 tck = 1'b0;
            #1 expect_zero(0, "clocked with no reset");
        end

        // Reset asserted from the unknown state, each copy at its own test_mode
        set_reset(1'b0);
        expect_zero_both("reset asserted");
        clock();
        expect_zero_both("clocked in reset");
        set_modes(2'b01);
        expect_zero_both("test_mode swapped in reset");
        set_modes(2'b10);
        expect_zero_both("test_mode swapped back in reset");
        set_reset(1'b1);
        expect_zero_both("reset released");
        set_modes(2'b11);
        expect_zero_both("IDLE with test_mode high");

        // Known outputs through the sequence and the wrap
        repeat (2 * STATES) begin
            clock();
            #1;
            expect_known(0, "after reset");
            expect_known(1, "after reset");
        end

        // Reset from TAIL_REF, every output high before it
        repeat (8) clock();
        set_modes(2'b10);
        set_reset(1'b0);
        expect_zero_both("reset asserted from TAIL_REF");
        set_reset(1'b1);
        expect_zero_both("released after TAIL_REF");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
