module sw_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] therm,
    output logic [3:0]  code
);

    logic [16:0] padded;
    logic [15:1] clean;
    logic [3:0]  binary;

    // bubble correction, majority of three
    assign padded = {1'b0, therm, 1'b1};

    always_comb begin
        for (int k = 1; k <= 15; k++)
            clean[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);
    end

    // multiplexer decoder
    always_comb begin
        binary[3] = clean[8];
        binary[2] = binary[3] ? clean[12] : clean[4];
        binary[1] = clean[{binary[3], binary[2], 2'b10}];
        binary[0] = clean[{binary[3], binary[2], binary[1], 1'b1}];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 4'd0;
        else
            code <= binary;
    end

endmodule
