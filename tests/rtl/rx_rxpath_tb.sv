// ============================================================================
// rx_rxpath_tb.sv    File-driven testbench of the receive path
// ============================================================================
`timescale 1ns / 1ps

module rx_rxpath_tb;

    localparam int LINE_CHARS = 64;
    localparam int LEAD_IN    = 4;   // idle clk250 words before the file
    localparam int TAIL       = 16;  // clk250 cycles after the file

    // ------------------------------------------------------------------------
    // Device and clocks
    // ------------------------------------------------------------------------

    logic        clk250;
    logic        clk125;
    logic        rst_n;
    logic [23:0] therm;
    logic [1:0]  err;
    logic [31:0] word;
    logic        word_valid;
    logic [3:0]  err_bits;
    logic        locked;
    logic [15:0] bit_errors;
    logic [15:0] symbol_errors;

    rx_rxpath dut (.*);

    // Both clocks change in the same statement group, so a clk125 edge never
    // lands a delta cycle after the clk250 edge it shares.
    initial begin
        clk250 = 1'b0;
        clk125 = 1'b0;
        forever begin
            #2 clk250 = 1'b1;
               clk125 = ~clk125;
            #2 clk250 = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Input file
    // ------------------------------------------------------------------------

    string           in_path;
    string           out_path;
    int              reset_cycles;
    int              in_fd;
    int              out_fd;
    logic [25:0]     stimulus [$];

    function automatic int hex_value(input logic [7:0] c);
        if (c >= "0" && c <= "9") return int'(c - "0");
        if (c >= "a" && c <= "f") return int'(c - "a") + 10;
        if (c >= "A" && c <= "F") return int'(c - "A") + 10;
        return -1;
    endfunction

    task automatic read_stimulus();
        logic [8*LINE_CHARS-1:0] text;
        logic [7:0]              c;
        logic [25:0]             entry;
        int                      chars;
        int                      line_number;
        int                      digit;

        in_fd = $fopen(in_path, "r");
        if (in_fd == 0) $fatal(1, "rx_rxpath_tb: cannot read input file %s", in_path);

        line_number = 0;
        forever begin
            text  = '0;
            chars = $fgets(text, in_fd);
            if (chars == 0) break;
            line_number++;

            // Exactly six hex digits, one space, one hex digit of value 0..3
            if (text[7:0] == 8'h0A) chars--;
            if (chars != 8)
                $fatal(1, "rx_rxpath_tb: %s line %0d: expected 'TTTTTT E'", in_path, line_number);
            entry = '0;
            for (int k = 0; k < 8; k++) begin
                c = (text[7:0] == 8'h0A) ? text[8 * (8 - k) +: 8] : text[8 * (7 - k) +: 8];
                digit = hex_value(c);
                if (k == 6) begin
                    if (c != " ")
                        $fatal(1, "rx_rxpath_tb: %s line %0d: expected a space after therm",
                               in_path, line_number);
                end else if (digit < 0 || (k == 7 && digit > 3)) begin
                    $fatal(1, "rx_rxpath_tb: %s line %0d: bad character '%c'",
                           in_path, line_number, c);
                end else if (k < 6) begin
                    entry[25 - 4 * k -: 4] = 4'(digit);
                end else begin
                    entry[1:0] = 2'(digit);
                end
            end
            stimulus.push_back(entry);
        end
        $fclose(in_fd);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic released = 1'b0;
    int   words    = 0;

    initial begin
        therm = '0;
        err   = '0;
        if (!$value$plusargs("reset=%d", reset_cycles)) reset_cycles = 4;
        rst_n = (reset_cycles > 0) ? 1'b0 : 1'b1;

        if (!$value$plusargs("in=%s", in_path))  $fatal(1, "rx_rxpath_tb: +in=FILE missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "rx_rxpath_tb: +out=FILE missing");
        read_stimulus();
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "rx_rxpath_tb: cannot write output file %s", out_path);

        repeat (reset_cycles) @(negedge clk250);
        rst_n    = 1'b1;
        released = 1'b1;

        repeat (LEAD_IN) @(negedge clk250);
        foreach (stimulus[k]) begin
            {therm, err} = stimulus[k];
            @(negedge clk250);
        end
        therm = '0;
        err   = '0;

        repeat (TAIL) @(negedge clk250);
        $fdisplay(out_fd, "END words=%0d", words);
        $fclose(out_fd);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Output lines, one per clk125 edge
    // ------------------------------------------------------------------------

    // Outputs are sampled half a clk125 period after each edge and must be
    // known from the first edge after the reset release, valid or not.
    initial begin
        wait (released);
        forever begin
            @(posedge clk125);
            @(negedge clk125);
            // One call per port, because Icarus 13 reports some known concatenations
            // wider than 64 bits as unknown.
            if ($isunknown(word) || $isunknown(word_valid) || $isunknown(err_bits) ||
                $isunknown(locked) || $isunknown(bit_errors) || $isunknown(symbol_errors))
                $fatal(1, "rx_rxpath_tb: unknown output at %0.1f ns", $realtime);
            if (word_valid) begin
                $fdisplay(out_fd, "%08h %0d %0d %0d %0d",
                          word, err_bits, locked, bit_errors, symbol_errors);
                words++;
            end
        end
    end

endmodule
