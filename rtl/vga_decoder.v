// ----------------------------------------------------------------------
// vga_decoder.v  gain code to steering select pins
// ----------------------------------------------------------------------

module vga_decoder (
    input  wire [3:0] code,
    output wire [3:0] s
);

    // Finger fN has weight 2**N, so code bit N steers it.
    assign s[0] = code[0];
    assign s[1] = code[1];
    assign s[2] = code[2];
    assign s[3] = code[3];

endmodule
