// ----------------------------------------------------------------------
// vga_decoder_tb.v  exhaustive gain-code test of the decoder
// ----------------------------------------------------------------------

module vga_decoder_tb;

    parameter BASE_WEIGHT = 2;
    parameter WEIGHT0     = 1;
    parameter WEIGHT1     = 2;
    parameter WEIGHT2     = 4;
    parameter WEIGHT3     = 8;

    reg  [3:0] code;
    wire [3:0] s;

    reg  [3:0] expected;
    integer    value;
    integer    pattern;
    integer    matches;
    integer    errors;
    reg        good;

    vga_decoder dut (
        .code (code),
        .s    (s)
    );

    // units of current at the output for a set of select pins
    function integer gain;
        input [3:0] select;
        gain = BASE_WEIGHT
             + (select[0] ? WEIGHT0 : 0)
             + (select[1] ? WEIGHT1 : 0)
             + (select[2] ? WEIGHT2 : 0)
             + (select[3] ? WEIGHT3 : 0);
    endfunction

    initial begin
        errors = 0;

        for (value = 0; value < 16; value = value + 1) begin
            code = value;
            #1;

            // the one select pattern that gives this code's gain
            matches  = 0;
            expected = 4'bxxxx;
            for (pattern = 0; pattern < 16; pattern = pattern + 1) begin
                if (gain(pattern) == BASE_WEIGHT + value) begin
                    matches  = matches + 1;
                    expected = pattern;
                end
            end
            if (matches != 1)
                expected = 4'bxxxx;

            good = (matches == 1) && (s === expected) && (gain(s) == BASE_WEIGHT + value);
            if (!good)
                errors = errors + 1;
            $display("code %0d s %b expected %b gain %0d %s", value, s, expected, gain(s), good ? "pass" : "fail");
        end

        if (errors == 0) begin
            $display("PASS");
            $finish(0);
        end
        $display("FAIL");
        $fatal(1, "%0d of 16 gain codes decoded wrong", errors);
    end

endmodule
