module trim_decoder (
    input  logic [5:0]  code,
    output logic [62:0] therm
);

    // reset value of the trim register gives the untrimmed count 36
    localparam logic [5:0] RESET_COUNT = 6'd36;

    logic [5:0] count;

    assign count = code ^ RESET_COUNT;

    always_comb begin
        for (int k = 1; k <= 63; k++)
            therm[k - 1] = count >= 6'(k);
    end

endmodule
