`timescale 1ns / 1ps

// d_cosim maps bit 9 of inputs to its first input and bit 3 of outputs to
// its first output: [clk pd wake_cycles7..0] in, [boost sleep mute ready] out
module ventap_seq_cosim (
    input  logic [9:0] inputs,
    output logic [3:0] outputs
);

    ventap_seq sequencer (
        .clk        (inputs[9]),
        .pd         (inputs[8]),
        .wake_cycles(inputs[7:0]),
        .boost      (outputs[3]),
        .sleep      (outputs[2]),
        .mute       (outputs[1]),
        .ready      (outputs[0])
    );

endmodule
