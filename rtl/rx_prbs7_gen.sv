// ============================================================================
// rx_prbs7_gen.sv    Gray-coded PAM4 PRBS7 generator, 32 bits a word
// ============================================================================
`timescale 1ns / 1ps

module rx_prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [31:0] word,
    output logic        word_valid
);

    // Bit order follows rx_prbs7_check: word[31] is the oldest bit, and each
    // bit pair (2s + 1, 2s) is one symbol as Gray MSB and LSB.
    function automatic logic [38:0] extend(input logic [6:0] history);
        logic [38:0] stream;
        stream = {history, 32'b0};
        for (int k = 31; k >= 0; k--)
            stream[k] = stream[k + 6] ^ stream[k + 7];
        extend = stream;
    endfunction

    logic [6:0]  history;
    logic [38:0] stream;

    assign stream = extend(history);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history    <= 7'h7F;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word_valid <= enable;
            if (enable) begin
                history <= stream[6:0];
                word    <= stream[31:0];
            end
        end
    end

endmodule
