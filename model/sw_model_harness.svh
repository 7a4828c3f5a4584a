    // the model with its signals and clock, shared by the model's benches
    real        vin;
    real        vref;
    logic       clk;
    logic       rst_n;
    logic [4:0] trim;
    logic [3:0] dout;

    sw_model model (
        .VIN   (vin),
        .VREF  (vref),
        .CLK   (clk),
        .RST_N (rst_n),
        .TRIM  (trim),
        .DOUT  (dout)
    );

    initial begin
        clk = 1'b0;
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end
