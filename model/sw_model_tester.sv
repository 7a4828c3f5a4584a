`timescale 1ns / 1ps

module sw_model_tester;

    localparam real PERIOD = 40.0;
    localparam real APPLY = 12.0;
    localparam real READ = 20.0;

    `include "sw_model_harness.svh"

    // commands on standard input, one a line: "parameters FILE", "trim CODE", "cycles N",
    // "code VIN" (answers "code N" with the code of one sample at VIN) and "quit"
    initial begin : commands
        string line;
        string command;
        string file;
        real   value;
        int    count;

        if (!$value$plusargs("vref=%f", vref))
            vref = 0.9;
        trim = 5'd16;
        vin = vref;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(APPLY) rst_n = 1'b1;

        forever begin
            if ($fgets(line, 32'h8000_0000) == 0)
                $finish;
            count = $sscanf(line, "%s %f", command, value);
            if (count < 1)
                continue;
            if (command == "quit") begin
                $finish;
            end else if (command == "parameters" && $sscanf(line, "%s %s", command, file) == 2) begin
                model.read_parameters(file);
                $display("parameters read");
            end else if (command == "trim" && count == 2) begin
                trim = $rtoi(value);
                $display("trim %0d", trim);
            end else if (command == "cycles" && count == 2) begin
                repeat ($rtoi(value)) @(posedge clk);
                $display("cycles %0d", $rtoi(value));
            end else if (command == "code" && count == 2) begin
                @(posedge clk);
                #(APPLY) vin = value;
                repeat (2) @(posedge clk);
                #(READ);
                $display("code %0d", dout);
            end else begin
                $display("error unknown command: %s", line);
            end
            $fflush();
        end
    end

endmodule
