`timescale 1ns / 1ps

module sw_model_record;

    localparam real PERIOD = 40.0;
    localparam real APPLY = 12.0;
    localparam real READ = 20.0;

    `include "sw_model_harness.svh"

    // one VIN a line from +levels, applied after a rising edge and sampled at the next one, and
    // each sample's code written to +codes one edge later
    initial begin : record
        string levels_file;
        string codes_file;
        int    input_handle;
        int    output_handle;
        int    code_value;
        real   level;
        real   levels [$];

        if (!$value$plusargs("levels=%s", levels_file) || !$value$plusargs("codes=%s", codes_file))
            $fatal(1, "sw_model_record: needs +levels=FILE and +codes=FILE");
        if (!$value$plusargs("vref=%f", vref))
            vref = 0.9;
        if (!$value$plusargs("trim=%d", code_value))
            code_value = 16;
        trim = code_value[4:0];

        input_handle = $fopen(levels_file, "r");
        if (input_handle == 0)
            $fatal(1, "sw_model_record: cannot open %s", levels_file);
        while ($fscanf(input_handle, "%f", level) == 1)
            levels.push_back(level);
        $fclose(input_handle);
        if (levels.size() == 0)
            $fatal(1, "sw_model_record: %s holds no levels", levels_file);

        output_handle = $fopen(codes_file, "w");
        rst_n = 1'b0;
        vin = levels[0];
        repeat (2) @(posedge clk);
        #(APPLY) rst_n = 1'b1;

        for (int edge_index = 0; edge_index < levels.size() + 2; edge_index++) begin
            @(posedge clk);
            #(APPLY);
            if (edge_index < levels.size())
                vin = levels[edge_index];
            #(READ - APPLY);
            if (edge_index >= 2)
                $fdisplay(output_handle, "%0d %0d", edge_index - 2, dout);
        end
        $fclose(output_handle);
        $finish;
    end

endmodule
