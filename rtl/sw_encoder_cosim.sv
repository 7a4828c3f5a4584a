// ngspice's vlnggen reorders ports, so the bridge sees one input and one output vector
module sw_encoder_cosim (
    input  logic [16:0] inputs,
    output logic [3:0]  outputs
);

    sw_encoder encoder (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .therm (inputs[16:2]),
        .code  (outputs)
    );

endmodule
