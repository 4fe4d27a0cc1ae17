`timescale 1ns / 1ps

module trim_decoder_tb;

    localparam int SETTLE_NS = 10;

    logic [5:0]  code;
    logic        range_high;
    logic [62:0] therm;
    logic        range_on;
    logic        range_off;

    int failures = 0;
    int unknown_outputs = 0;

    trim_decoder dut (
        .code       (code),
        .range_high (range_high),
        .therm      (therm),
        .range_on   (range_on),
        .range_off  (range_off)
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

    task automatic compare(input string name, input string state, input logic value, input logic want);
        if (value !== want) begin
            failures++;
            $display("mismatch: %s is %b at %s, expected %b", name, value, state, want);
        end
    endtask

    task automatic check(input int signed code_value, input logic range_value);
        logic [62:0] want;
        string state;

        code = code_value[5:0];
        range_high = range_value;
        #SETTLE_NS;
        want = thermometer(code_value);
        state = $sformatf("code %0d range_high %b", code_value, range_value);
        for (int line = 1; line <= 63; line++)
            compare($sformatf("line t%0d", line), state, therm[line - 1], want[line - 1]);
        compare("range_on", state, range_on, range_value);
        compare("range_off", state, range_off, !range_value);
    endtask

    task automatic check_reset(input string name, input logic value, input logic want);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            failures++;
            $display("unknown: %s is %b at reset", name, value);
        end else begin
            compare(name, "reset", value, want);
        end
    endtask

    initial begin
        // reset: trim register cleared, 20 nA range
        code = '0;
        range_high = 1'b0;
        #SETTLE_NS;
        for (int line = 1; line <= 63; line++)
            check_reset($sformatf("line t%0d", line), therm[line - 1], line <= 32);
        check_reset("range_on", range_on, 1'b0);
        check_reset("range_off", range_off, 1'b1);

        // every code in signed order, rising then falling, in each range
        for (int range_value = 0; range_value <= 1; range_value++) begin
            for (int code_value = -32; code_value < 32; code_value++)
                check(code_value, range_value[0]);
            for (int code_value = 31; code_value >= -32; code_value--)
                check(code_value, range_value[0]);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
