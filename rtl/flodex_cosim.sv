// -----------------------------------------------------------------------------
// flodex_cosim.sv  d_cosim wrapper of the SAR logic
// -----------------------------------------------------------------------------

// vlnggen reorders the ports of the top module, so it gets one input vector
// and one output vector. d_cosim maps node lists most significant bit first,
// and aliases bits above 31 of a wider port onto the low word, so the output
// vector stays within 32 bits. The CDAC makes the N-side levels from dp.
module flodex_cosim (
    input  logic [3:0]  inputs,
    output logic [27:0] outputs
);

    flodex_sar sar (
        .clk       (inputs[3]),
        .rst_n     (inputs[2]),
        .cmp_p     (inputs[1]),
        .cmp_n     (inputs[0]),
        .kick_a    (outputs[27]),
        .kick_b    (outputs[26]),
        .trk       (outputs[25]),
        .rst_top   (outputs[24]),
        .fb        (outputs[23]),
        .conv      (outputs[22]),
        .frst      (outputs[21]),
        .rs        (outputs[20]),
        .integrate (outputs[19]),
        .sel       (outputs[18]),
        .cmp_clk   (outputs[17]),
        .dp        (outputs[16:9]),
        .code      (outputs[8:1]),
        .valid     (outputs[0])
    );

endmodule
