// ============================================================================
// rx_unpack.sv    Reset release, 2:1 stage and Gray decode
// ============================================================================
`timescale 1ns / 1ps

module rx_unpack (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        rst_n,
    input  logic [23:0] therm,
    input  logic [1:0]  err,
    output logic        rst125_n,
    output logic [47:0] pair_therm,
    output logic [3:0]  pair_err,
    output logic        pair_valid,
    output logic [31:0] gray_word
);

    // ------------------------------------------------------------------------
    // Reset release per clock domain
    // ------------------------------------------------------------------------

    logic [1:0] release250;
    logic [1:0] release125;
    logic       rst250_n;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) release250 <= '0;
        else        release250 <= {release250[0], 1'b1};
    end

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) release125 <= '0;
        else        release125 <= {release125[0], 1'b1};
    end

    assign rst250_n = release250[1];
    assign rst125_n = release125[1];

    // ------------------------------------------------------------------------
    // 2:1 stage
    // ------------------------------------------------------------------------

    rx_gearbox gearbox (
        .clk250     (clk250),
        .rst250_n   (rst250_n),
        .therm      (therm),
        .err        (err),
        .clk125     (clk125),
        .rst125_n   (rst125_n),
        .pair_therm (pair_therm),
        .pair_err   (pair_err),
        .pair_valid (pair_valid)
    );

    // ------------------------------------------------------------------------
    // Thermometer to Gray, oldest symbol in the top bits
    // ------------------------------------------------------------------------

    for (genvar s = 0; s < 16; s++) begin : symbol
        localparam int BASE  = (s < 8) ? 24 : 0;
        localparam int PHASE = (s % 8) % 2;
        localparam int DEPTH = (s % 8) / 2;
        localparam int LOW   = BASE + PHASE * 12 + DEPTH;

        rx_gray_decode decode (
            .therm ({pair_therm[LOW + 8], pair_therm[LOW + 4], pair_therm[LOW]}),
            .gray  (gray_word[31 - 2 * s -: 2])
        );
    end

endmodule
