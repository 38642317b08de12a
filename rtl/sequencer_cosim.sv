`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [12:0] inputs,
    output logic [2:0]  outputs
);

    sequencer dut (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .start     (inputs[2]),
        .n_strobes (inputs[10:3]),
        .hit       (inputs[11]),
        .shift     (inputs[12]),
        .strobe    (outputs[0]),
        .busy      (outputs[1]),
        .sdo       (outputs[2])
    );

endmodule
