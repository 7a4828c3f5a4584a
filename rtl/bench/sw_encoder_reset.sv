`timescale 1ns / 1ps

module sw_encoder_reset;

    localparam real PERIOD = 40.0;

    `include "sw_encoder_harness.svh"

    // decisions are always 0 or 1, a fresh pattern every cycle from a fixed seed
    logic [31:0] state = 32'h2545_f491;

    always @(negedge clk) begin
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        therm = state[15:1];
    end

    // sampling from the first reset on
    bit checking = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    task automatic sample(input string point);
        samples++;
        for (int b = 0; b < 4; b++)
            if ($isunknown(dout[b])) begin
                unknown_outputs++;
                $display("unknown output: DOUT[%0d] = %b at %0t ps, %s", b, dout[b], $time, point);
            end
    endtask

    always @(negedge clk)
        if (checking)
            sample("falling edge");

    always @(posedge clk)
        if (checking) begin
            #1;
            sample("1 ns after the rising edge");
        end

    task automatic assert_reset(input string reason);
        rst_n = 1'b0;
        checking = 1'b1;
        #1;
        sample(reason);
    endtask

    initial begin
        therm = '0;

        // the pin is unknown until the power-up reset is asserted, before the first edge
        rst_n = 1'bx;
        #3;
        assert_reset("1 ns after the power-up reset");
        repeat (3) @(posedge clk);
        #10;
        rst_n = 1'b1;
        repeat (40) @(posedge clk);

        // reset mid-run, asserted and released between edges
        #13;
        assert_reset("1 ns after the reset mid-run");
        repeat (2) @(negedge clk);
        #7;
        rst_n = 1'b1;
        repeat (40) @(posedge clk);

        // pulse shorter than a clock phase
        #5;
        assert_reset("1 ns into a 5 ns reset pulse");
        #4;
        rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #2;

        if (samples < 180)
            $fatal(1, "only %0d samples taken", samples);
        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
