`timescale 1ns / 1ps

module sw_model #(
    parameter PARAMETERS = "sw_model.par"
) (
    input  real        VIN,
    input  real        VREF,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [4:0] TRIM,
    output logic [3:0] DOUT
);

    import sw_code::*;

    localparam int COMPARATORS = 15;
    localparam int TRIM_CODES = 32;
    localparam int MAX_LEVELS = 16;

    // parameters of one corner, read at time zero
    real vref_design;
    real source_resistance;
    real tap [1:COMPARATORS];
    real offset [1:COMPARATORS];
    real trim_shift [0:TRIM_CODES-1];
    real trim_current [0:TRIM_CODES-1];
    int  levels;
    real vin_level [0:MAX_LEVELS-1];
    real vin_current [0:MAX_LEVELS-1];
    real tap_shift [0:MAX_LEVELS*COMPARATORS-1];
    real decision_delay;
    real output_delay;

    string required [11] = '{"vref", "source_resistance", "tap", "offset", "trim_shift", "trim_current",
                             "vin_level", "vin_current", "tap_shift", "decision_delay", "output_delay"};

    // Icarus cannot switch on a string, so the names are compared one by one
    function automatic void store(input string name, input int index, input real value);
        if (name == "vref")
            vref_design = value;
        else if (name == "source_resistance")
            source_resistance = value;
        else if (name == "decision_delay")
            decision_delay = value;
        else if (name == "output_delay")
            output_delay = value;
        else if (name == "tap")
            tap[index + 1] = value;
        else if (name == "offset")
            offset[index + 1] = value;
        else if (name == "trim_shift")
            trim_shift[index] = value;
        else if (name == "trim_current")
            trim_current[index] = value;
        else if (name == "vin_level")
            vin_level[index] = value;
        else if (name == "vin_current")
            vin_current[index] = value;
        else if (name == "tap_shift")
            tap_shift[index] = value;
        else
            $fatal(1, "sw_model: unknown parameter %s", name);
    endfunction

    // values a record must hold: -1 for a VIN table, -COMPARATORS for one row of taps a VIN level
    function automatic int expected_count(input string name);
        if (name == "tap" || name == "offset")
            return COMPARATORS;
        if (name == "trim_shift" || name == "trim_current")
            return TRIM_CODES;
        if (name == "vin_level" || name == "vin_current")
            return -1;
        if (name == "tap_shift")
            return -COMPARATORS;
        return 1;
    endfunction

    task automatic read_parameters(input string file);
        int    handle;
        int    count;
        int    expected;
        int    found;
        int    shifts;
        string name;
        string rest;
        real   value;
        string names [$];

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "sw_model: cannot open %s", file);
        levels = 0;
        shifts = 0;
        while ($fscanf(handle, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                void'($fgets(rest, handle));
                continue;
            end
            if ($fscanf(handle, "%d", count) != 1)
                $fatal(1, "sw_model: %s has no count", name);
            expected = expected_count(name);
            if (expected == -1) begin
                if (count < 2 || count > MAX_LEVELS || (levels != 0 && count != levels))
                    $fatal(1, "sw_model: %s has %0d values", name, count);
                levels = count;
            end else if (expected == -COMPARATORS) begin
                if (count % COMPARATORS != 0 || count > MAX_LEVELS * COMPARATORS)
                    $fatal(1, "sw_model: %s has %0d values", name, count);
                shifts = count;
            end else if (count != expected) begin
                $fatal(1, "sw_model: %s has %0d values, not %0d", name, count, expected);
            end
            for (int i = 0; i < count; i++) begin
                if ($fscanf(handle, "%f", value) != 1)
                    $fatal(1, "sw_model: %s ends after %0d of %0d values", name, i, count);
                store(name, i, value);
            end
            names.push_back(name);
        end
        $fclose(handle);

        foreach (required[i]) begin
            found = 0;
            foreach (names[j])
                if (names[j] == required[i])
                    found = 1;
            if (!found)
                $fatal(1, "sw_model: %s lacks %s", file, required[i]);
        end
        if (shifts != levels * COMPARATORS)
            $fatal(1, "sw_model: tap_shift holds %0d values for %0d levels", shifts, levels);
        for (int j = 1; j < levels; j++)
            if (!(vin_level[j] > vin_level[j - 1]))
                $fatal(1, "sw_model: vin_level does not rise");
    endtask

    initial begin : parameters
        string file;

        file = PARAMETERS;
        void'($value$plusargs("sw_model=%s", file));
        read_parameters(file);
    end

    // table segment that holds v, the end segments extended beyond the table
    function automatic int segment(input real v);
        int j;

        j = 0;
        while (j < levels - 2 && v > vin_level[j + 1])
            j++;
        return j;
    endfunction

    function automatic real weight(input real v, input int j);
        return (v - vin_level[j]) / (vin_level[j + 1] - vin_level[j]);
    endfunction

    // current into the VIN pin
    function automatic real input_current(input real v, input int code);
        int  j;
        real w;

        j = segment(v);
        w = weight(v, j);
        return vin_current[j] + w * (vin_current[j + 1] - vin_current[j]) + trim_current[code];
    endfunction

    // VIN at the pin, behind the source resistance
    function automatic real pin_voltage(input real source, input int code);
        real v;

        v = source;
        repeat (4)
            v = source - source_resistance * input_current(v, code);
        return v;
    endfunction

    // ladder tap k, moved by the trim and by VIN, scaled with VREF
    function automatic real tap_voltage(input int k, input real v, input int code);
        int  j;
        real w;
        real shift;

        j = segment(v);
        w = weight(v, j);
        shift = tap_shift[j * COMPARATORS + k - 1]
            + w * (tap_shift[(j + 1) * COMPARATORS + k - 1] - tap_shift[j * COMPARATORS + k - 1]);
        return VREF + (tap[k] + shift + trim_shift[code] - vref_design) * VREF / vref_design;
    endfunction

    function automatic real threshold(input int k, input real v, input int code);
        return tap_voltage(k, v, code) + offset[k];
    endfunction

    // comparators decide at the rising edge, the encoder registers their decisions one edge later
    logic [COMPARATORS:1] sampled;
    logic [COMPARATORS:1] decisions;
    logic [3:0]           code;

    always @(posedge CLK) begin : comparators
        real pin;

        pin = pin_voltage(VIN, TRIM);
        for (int k = 1; k <= COMPARATORS; k++)
            sampled[k] = pin >= threshold(k, pin, TRIM);
        decisions <= #(decision_delay) sampled;
    end

    always @(posedge CLK or negedge RST_N)
        if (!RST_N)
            code <= 4'd0;
        else
            code <= code_of(decisions);

    always @(code)
        DOUT <= #(output_delay) code;

endmodule
