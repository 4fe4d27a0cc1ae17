`timescale 1ns / 1ps

module trim_decoder_tb;

    localparam int SETTLE_NS = 10;

    logic [5:0]  code;
    logic [62:0] therm;

    int failures = 0;
    int unknown_outputs = 0;

    trim_decoder dut (
        .code  (code),
        .therm (therm)
    );

    // reference model: count = signed code + 32
    function automatic logic [62:0] thermometer(input int signed code_value);
        int count;
        logic [62:0] lines;

        count = code_value + 32;
        for (int line = 1; line <= 63; line++)
            lines[line - 1] = (count >= line);
        return lines;
    endfunction

    task automatic check(input int signed code_value);
        logic [62:0] want;

        code = code_value[5:0];
        #SETTLE_NS;
        want = thermometer(code_value);
        for (int line = 1; line <= 63; line++) begin
            if (therm[line - 1] !== want[line - 1]) begin
                failures++;
                $display("mismatch: code %0d line t%0d is %b, expected %b",
                         code_value, line, therm[line - 1], want[line - 1]);
            end
        end
    endtask

    initial begin
        // reset code: trim register cleared
        code = '0;
        #SETTLE_NS;
        for (int line = 1; line <= 63; line++) begin
            if (therm[line - 1] !== 1'b0 && therm[line - 1] !== 1'b1) begin
                unknown_outputs++;
                failures++;
                $display("unknown: line t%0d is %b at reset", line, therm[line - 1]);
            end else if (therm[line - 1] !== (line <= 32)) begin
                failures++;
                $display("mismatch: line t%0d is %b at reset, expected %b",
                         line, therm[line - 1], line <= 32);
            end
        end

        // every code in signed order, rising then falling
        for (int code_value = -32; code_value < 32; code_value++)
            check(code_value);
        for (int code_value = 31; code_value >= -32; code_value--)
            check(code_value);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
