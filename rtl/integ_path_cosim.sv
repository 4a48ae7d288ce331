// ============================================================================
// integ_path_cosim.sv
// Single-vector wrapper of integ_path for d_cosim
// ============================================================================

`timescale 1ps/1ps

// vlnggen orders the ports of the top module by its own rule, so the pins
// are packed into one input and one output vector.
module integ_path_cosim (
    input  logic [28:0] in,
    output logic [9:0]  out
);

    // The mean and the hooks for the sequencer are not used in the loop bench.
    /* verilator lint_off PINCONNECTEMPTY */
    integ_path core (
        .clk         (in[0]),
        .rst_n       (in[1]),
        .up          (in[2]),
        .freeze      (in[3]),
        .load        (in[4]),
        .kp          (in[10:5]),
        .gear        (in[12:11]),
        .preset      (in[28:13]),
        .average     (1'b0),
        .dac         (out),
        .decision    (),
        .word        (),
        .mean        (),
        .mean_strobe ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
