module trim_decoder (
    input  logic [5:0]  code,
    input  logic        range_high,
    output logic [62:0] therm,
    output logic        range_on,
    output logic        range_off
);

    // two's-complement code, so count = code + 32 and a cleared trim register gives count 32
    logic [5:0] count;

    assign count = code ^ 6'd32;

    always_comb begin
        for (int k = 1; k <= 63; k++)
            therm[k - 1] = count >= 6'(k);
    end

    // output range lines
    assign range_on  = range_high;
    assign range_off = ~range_high;

endmodule
