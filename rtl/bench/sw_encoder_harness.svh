    // the encoder with its signals and clock, shared by the encoder's benches
    logic        clk;
    logic        rst_n;
    logic [15:1] therm;
    logic [3:0]  dout;

    sw_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (dout)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end
