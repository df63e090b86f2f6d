// ============================================================================
// rx_logic.sv    Receiver logic: receive path, training, registers
// ============================================================================
`timescale 1ns / 1ps

module rx_logic (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        rst_n,

    input  logic [23:0] th,
    input  logic [1:0]  err,
    output logic [55:0] codes,
    output logic [3:0]  boost,
    output logic        ctle_off,

    output logic [31:0] word,
    output logic        word_valid,

    input  logic [5:0]  reg_address,
    input  logic [31:0] reg_write_data,
    input  logic        reg_write,
    output logic [31:0] reg_read_data,

    output logic [2:0]  state,
    output logic        trained,
    output logic [5:0]  flags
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
        .therm      (th),
        .err        (err),
        .rst125_n   (rst125_n),
        .pair_therm (pair_therm),
        .pair_err   (pair_err),
        .pair_valid (pair_valid),
        .gray_word  (gray_word)
    );

    // ------------------------------------------------------------------------
    // Output word, or the generator's stream in pattern mode
    // ------------------------------------------------------------------------

    logic        pattern;
    logic [31:0] pattern_word;
    logic        pattern_valid;

    rx_prbs7_gen generator (
        .clk        (clk125),
        .rst_n      (rst125_n),
        .enable     (pattern),
        .word       (pattern_word),
        .word_valid (pattern_valid)
    );

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            word       <= '0;
            word_valid <= 1'b0;
        end else if (pattern) begin
            word       <= pattern_word;
            word_valid <= pattern_valid;
        end else begin
            word       <= gray_word;
            word_valid <= pair_valid;
        end
    end

    // ------------------------------------------------------------------------
    // PRBS7 checker
    // ------------------------------------------------------------------------

    logic        checker_locked;
    logic [15:0] bit_errors;
    logic [15:0] symbol_errors;

    rx_prbs7_check prbs_check (
        .clk           (clk125),
        .rst_n         (rst125_n),
        .word          (word),
        .word_valid    (word_valid),
        .locked        (checker_locked),
        .bit_errors    (bit_errors),
        .symbol_errors (symbol_errors)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic        restart;
    logic [17:0] wait_cm;
    logic [17:0] settle;
    logic [17:0] trim_timeout;
    logic [17:0] acquire_timeout;
    logic [17:0] reacquire_timeout;
    logic [3:0]  gain_acquire;
    logic [3:0]  gain_mission;
    logic [6:0]  swing;
    logic [11:0] eye_limit;
    logic [15:0] occupancy_min;
    logic [5:0]  flag_set;
    logic [11:0] eye_count;
    logic [55:0] trims;
    logic [39:0] fractions;

    rx_regs registers (
        .clk               (clk125),
        .rst_n             (rst125_n),
        .address           (reg_address),
        .write_data        (reg_write_data),
        .write             (reg_write),
        .read_data         (reg_read_data),
        .state             (state),
        .trained           (trained),
        .checker_locked    (checker_locked),
        .flag_set          (flag_set),
        .bit_errors        (bit_errors),
        .symbol_errors     (symbol_errors),
        .eye_count         (eye_count),
        .codes             (codes),
        .trims             (trims),
        .fractions         (fractions),
        .restart           (restart),
        .pattern           (pattern),
        .boost             (boost),
        .wait_cm           (wait_cm),
        .settle            (settle),
        .trim_timeout      (trim_timeout),
        .acquire_timeout   (acquire_timeout),
        .reacquire_timeout (reacquire_timeout),
        .gain_acquire      (gain_acquire),
        .gain_mission      (gain_mission),
        .swing             (swing),
        .eye_limit         (eye_limit),
        .occupancy_min     (occupancy_min),
        .flags             (flags)
    );

    // ------------------------------------------------------------------------
    // Training
    // ------------------------------------------------------------------------

    // Training always sees the received pair, whatever the output word carries
    rx_train train (
        .clk               (clk125),
        .rst_n             (rst125_n),
        .therm             (pair_therm),
        .err               (pair_err),
        .valid             (pair_valid),
        .symbols           (gray_word),
        .checker_locked    (checker_locked),
        .restart           (restart),
        .wait_cm           (wait_cm),
        .settle            (settle),
        .trim_timeout      (trim_timeout),
        .acquire_timeout   (acquire_timeout),
        .reacquire_timeout (reacquire_timeout),
        .gain_acquire      (gain_acquire),
        .gain_mission      (gain_mission),
        .swing             (swing),
        .eye_limit         (eye_limit),
        .occupancy_min     (occupancy_min),
        .codes             (codes),
        .ctle_off          (ctle_off),
        .state             (state),
        .trained           (trained),
        .trims             (trims),
        .fractions         (fractions),
        .eye_count         (eye_count),
        .flag_set          (flag_set)
    );

endmodule
