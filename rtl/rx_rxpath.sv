// ============================================================================
// rx_rxpath.sv    Receive path: unpacked words and PRBS7 check
// ============================================================================
`timescale 1ns / 1ps

module rx_rxpath (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        rst_n,
    input  logic [23:0] therm,
    input  logic [1:0]  err,
    output logic [31:0] word,
    output logic        word_valid,
    output logic [3:0]  err_bits,
    output logic        locked,
    output logic [15:0] bit_errors,
    output logic [15:0] symbol_errors
);

    // ------------------------------------------------------------------------
    // Reset release, 2:1 stage and Gray decode
    // ------------------------------------------------------------------------

    logic        rst125_n;
    logic [47:0] pair_therm;
    logic [3:0]  pair_err;
    logic        pair_valid;
    logic [31:0] gray_word;

    rx_unpack unpack (
        .clk250     (clk250),
        .clk125     (clk125),
        .rst_n      (rst_n),
        .therm      (therm),
        .err        (err),
        .rst125_n   (rst125_n),
        .pair_therm (pair_therm),
        .pair_err   (pair_err),
        .pair_valid (pair_valid),
        .gray_word  (gray_word)
    );

    // ------------------------------------------------------------------------
    // Output word
    // ------------------------------------------------------------------------

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            word       <= '0;
            err_bits   <= '0;
            word_valid <= 1'b0;
        end else begin
            word       <= gray_word;
            err_bits   <= pair_err;
            word_valid <= pair_valid;
        end
    end

    // ------------------------------------------------------------------------
    // PRBS7 checker
    // ------------------------------------------------------------------------

    rx_prbs7_check prbs_check (
        .clk           (clk125),
        .rst_n         (rst125_n),
        .word          (word),
        .word_valid    (word_valid),
        .locked        (locked),
        .bit_errors    (bit_errors),
        .symbol_errors (symbol_errors)
    );

endmodule
