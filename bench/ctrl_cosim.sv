// =============================================================================
// ctrl_cosim.sv : test controller with vector ports for d_cosim
// =============================================================================
`timescale 1ns/1ps

// d_cosim maps the first node of each bracket to the vector's top bit.
module ctrl_cosim (
    input  logic [2:0] in,
    output logic [4:0] out
);

    bhasel_ctrl controller (
        .tck        (in[2]),
        .trst_n     (in[1]),
        .test_mode  (in[0]),
        .test_short (out[4]),
        .test_hold  (out[3]),
        .test_en    (out[2]),
        .test_sel   (out[1:0])
    );

endmodule
