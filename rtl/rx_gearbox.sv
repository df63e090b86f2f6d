// ============================================================================
// rx_gearbox.sv    2:1 word pairing from clk250 to clk125
// ============================================================================
`timescale 1ns / 1ps

module rx_gearbox (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic [23:0] therm,
    input  logic [1:0]  err,

    input  logic        clk125,
    input  logic        rst125_n,
    output logic [47:0] pair_therm,
    output logic [3:0]  pair_err,
    output logic        pair_valid
);

    // ------------------------------------------------------------------------
    // Pairing at clk250
    // ------------------------------------------------------------------------

    logic        slot;
    logic [23:0] older_therm;
    logic [1:0]  older_err;
    logic [47:0] held_therm;
    logic [3:0]  held_err;
    logic        held_valid;

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            slot        <= 1'b0;
            older_therm <= '0;
            older_err   <= '0;
            held_therm  <= '0;
            held_err    <= '0;
            held_valid  <= 1'b0;
        end else begin
            slot        <= ~slot;
            older_therm <= therm;
            older_err   <= err;
            if (slot) begin
                held_therm <= {older_therm, therm};
                held_err   <= {older_err, err};
                held_valid <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Crossing to clk125
    // ------------------------------------------------------------------------

    // The held pair is loaded on every other clk250 edge and then stands for a
    // whole clk125 period, so each clk125 edge takes exactly one pair whichever
    // clk250 edge it shares. Both clocks leave the same divider, so this is a
    // synchronous 4 ns path for timing and needs no synchroniser.
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            pair_therm <= '0;
            pair_err   <= '0;
            pair_valid <= 1'b0;
        end else begin
            pair_therm <= held_therm;
            pair_err   <= held_err;
            pair_valid <= held_valid;
        end
    end

endmodule
