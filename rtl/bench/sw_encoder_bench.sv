`timescale 1ns / 1ps

module sw_encoder_bench;

    import sw_code::*;

    localparam real PERIOD = 40.0;
    localparam int MAX_VECTORS = 4096;

    `include "sw_encoder_harness.svh"

    // stimulus table
    logic [15:1] vectors [MAX_VECTORS];
    int          groups  [MAX_VECTORS];
    int          vector_count = 0;
    int          failures = 0;
    int          checks = 0;

    localparam int RESET = 0, THERMOMETER = 1, SINGLE = 2, DOUBLE = 3;

    function automatic string group_name(input int group);
        case (group)
            THERMOMETER: return "thermometer";
            SINGLE:      return "single bubble";
            DOUBLE:      return "double bubble";
            default:     return "reset";
        endcase
    endfunction

    function automatic logic [15:1] thermometer(input int n);
        logic [15:1] bits;

        for (int k = 1; k <= 15; k++)
            bits[k] = (k <= n);
        return bits;
    endfunction

    // a flipped decision at j is removed when T(j-1), T(j) and T(j+1) agree and
    // neither neighbour sits at the transition, so j lies outside n-1 .. n+2
    function automatic bit removable(input int n, input int j);
        return (j < n - 1) || (j > n + 2);
    endfunction

    task automatic add(input logic [15:1] bits, input int group);
        if (vector_count == MAX_VECTORS)
            $fatal(1, "stimulus table full");
        vectors[vector_count] = bits;
        groups[vector_count] = group;
        vector_count++;
    endtask

    task automatic fail(input string text);
        failures++;
        $display("failure: %s", text);
    endtask

    // the code function itself must return n for a code the majority restores
    task automatic check_reference(input logic [15:1] bits, input int n, input int group);
        logic [3:0] reference;

        reference = code_of(bits);
        checks++;
        if (reference !== 4'(n))
            fail($sformatf("code function gives %0d for %s %b of code %0d", reference, group_name(group), bits, n));
    endtask

    task automatic build_table();
        logic [15:1] bits;

        // thermometer codes, up and down
        for (int n = 0; n <= 15; n++) begin
            add(thermometer(n), THERMOMETER);
            check_reference(thermometer(n), n, THERMOMETER);
        end
        for (int n = 15; n >= 0; n--)
            add(thermometer(n), THERMOMETER);

        // every single flipped decision, ordered so that the code moves every cycle
        for (int j = 1; j <= 15; j++)
            for (int n = 0; n <= 15; n++) begin
                bits = thermometer(n);
                bits[j] = ~bits[j];
                add(bits, SINGLE);
                if (removable(n, j))
                    check_reference(bits, n, SINGLE);
            end

        // double bubbles that the majority must remove, each removable alone and at least three apart
        for (int first = 1; first <= 15; first++)
            for (int second = first + 3; second <= 15; second++)
                for (int n = 0; n <= 15; n++)
                    if (removable(n, first) && removable(n, second)) begin
                        bits = thermometer(n);
                        bits[first] = ~bits[first];
                        bits[second] = ~bits[second];
                        add(bits, DOUBLE);
                        check_reference(bits, n, DOUBLE);
                    end
    endtask

    // DOUT against the code function, one clock after the input
    logic [3:0]  expected;
    logic [15:1] registered;
    int          registered_group;
    int          current_group;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            expected <= 4'd0;
            registered <= 'x;
            registered_group <= RESET;
        end else begin
            expected <= code_of(therm);
            registered <= therm;
            registered_group <= current_group;
        end

    task automatic check_output();
        checks++;
        if (dout !== expected) begin
            if (registered_group == RESET)
                fail($sformatf("reset: dout %b, expected %0d", dout, expected));
            else
                fail($sformatf("%s %b: dout %b, expected %0d", group_name(registered_group), registered, dout, expected));
        end
    endtask

    initial begin
        rst_n = 1'b0;
        therm = '0;
        current_group = RESET;
        build_table();

        // power-up reset over two edges
        repeat (2) @(negedge clk);
        check_output();
        rst_n = 1'b1;

        for (int i = 0; i < vector_count; i++) begin
            therm = vectors[i];
            current_group = groups[i];
            @(negedge clk);
            check_output();

            // asynchronous reset mid-run, away from both edges
            if (i == 40) begin
                #7;
                rst_n = 1'b0;
                #1;
                check_output();
                @(negedge clk);
                check_output();
                #3;
                rst_n = 1'b1;
                @(negedge clk);
                check_output();
            end
        end

        $display("vectors: %0d, checks: %0d", vector_count, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
