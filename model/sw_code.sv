package sw_code;

    localparam int COMPARATORS = 15;

    // decision of comparator k, with T(0) = 1 below the window and T(16) = 0 above it
    function automatic logic decision(input logic [COMPARATORS:1] decisions, input int k);
        if (k < 1)
            return 1'b1;
        if (k > COMPARATORS)
            return 1'b0;
        return decisions[k];
    endfunction

    function automatic logic majority(input logic a, input logic b, input logic c);
        return (a & b) | (b & c) | (a & c);
    endfunction

    // code = sum over k of maj(T(k-1), T(k), T(k+1))
    function automatic logic [3:0] code_of(input logic [COMPARATORS:1] decisions);
        logic [4:0] count;

        count = 0;
        for (int k = 1; k <= COMPARATORS; k++)
            count = count + majority(decision(decisions, k - 1), decision(decisions, k), decision(decisions, k + 1));
        return count[3:0];
    endfunction

endpackage
