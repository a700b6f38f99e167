// Fusra range control for d_cosim

// One vector each way, because vlnggen orders ports by its own rule. The
// first node of the d_cosim input list lands on bit 6.
module fusra_ctrl_cosim (
    input  logic [6:0] inputs,
    output logic [0:0] outputs
);

    fusra_ctrl ctrl (
        .clk        (inputs[6]),
        .pd         (inputs[5]),
        .hit        (inputs[4]),
        .busy       (inputs[3]),
        .late       (inputs[2]),
        .force_range(inputs[1:0]),
        .range      (outputs[0])
    );

endmodule
