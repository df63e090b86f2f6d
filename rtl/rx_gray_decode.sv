// ============================================================================
// rx_gray_decode.sv    Thermometer to Gray decode of one PAM4 symbol
// ============================================================================
`timescale 1ns / 1ps

module rx_gray_decode (
    input  logic [2:0] therm,  // {high, middle, low} slicer
    output logic [1:0] gray    // {MSB, LSB}
);

    // Each Gray bit depends on its own slicers, so a bubble flips one bit only
    assign gray = {therm[1], therm[0] ^ therm[2]};

endmodule
