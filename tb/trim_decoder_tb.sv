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

    // reference model
    function automatic logic [62:0] thermometer(input int bus);
        int count;
        logic [62:0] lines;

        count = bus ^ 36;
        for (int line = 1; line <= 63; line++)
            lines[line - 1] = (count >= line);
        return lines;
    endfunction

    task automatic check(input int bus);
        logic [62:0] want;

        code = bus[5:0];
        #SETTLE_NS;
        want = thermometer(bus);
        for (int line = 1; line <= 63; line++) begin
            if (therm[line - 1] !== want[line - 1]) begin
                failures++;
                $display("mismatch: code %0d line t%0d is %b, expected %b",
                         bus, line, therm[line - 1], want[line - 1]);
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
            end else if (therm[line - 1] !== (line <= 36)) begin
                failures++;
                $display("mismatch: line t%0d is %b at reset, expected %b",
                         line, therm[line - 1], line <= 36);
            end
        end

        // every code, rising then falling
        for (int bus = 0; bus < 64; bus++)
            check(bus);
        for (int bus = 63; bus >= 0; bus--)
            check(bus);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
