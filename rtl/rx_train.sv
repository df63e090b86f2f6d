// ============================================================================
// rx_train.sv    Bring-up sequencer, offset trim and level tracking
// ============================================================================
`timescale 1ns / 1ps

module rx_train (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [47:0] therm,           // older word in the top half
    input  logic [3:0]  err,             // older word in the top half
    input  logic        valid,
    input  logic [31:0] symbols,         // Gray symbols of the same pair
    input  logic        checker_locked,

    input  logic        restart,
    input  logic [17:0] wait_cm,
    input  logic [17:0] settle,
    input  logic [17:0] trim_timeout,
    input  logic [17:0] acquire_timeout,
    input  logic [17:0] reacquire_timeout,
    input  logic [3:0]  gain_acquire,
    input  logic [3:0]  gain_mission,
    input  logic [6:0]  swing,
    input  logic [11:0] eye_limit,
    input  logic [15:0] occupancy_min,

    output logic [55:0] codes,           // slicer j = 4 * phase + k in codes[7j +: 7]
    output logic        ctle_off,
    output logic [2:0]  state,
    output logic        trained,
    output logic [55:0] trims,
    output logic [39:0] fractions,       // signed sixteenths of a code beside trims, slicer j at 5 j
    output logic [11:0] eye_count,
    output logic [5:0]  flag_set
);

    // ------------------------------------------------------------------------
    // States, flags and schedule
    // ------------------------------------------------------------------------

    localparam logic [2:0] RESET     = 3'd0;
    localparam logic [2:0] WAIT_CM   = 3'd1;
    localparam logic [2:0] TRIM      = 3'd2;
    localparam logic [2:0] SETTLE    = 3'd3;
    localparam logic [2:0] ACQUIRE   = 3'd4;
    localparam logic [2:0] MISSION   = 3'd5;
    localparam logic [2:0] REACQUIRE = 3'd6;
    localparam logic [2:0] FAIL      = 3'd7;

    localparam int TRIM_TIMED_OUT      = 0;
    localparam int ACQUIRE_TIMED_OUT   = 1;
    localparam int REACQUIRE_TIMED_OUT = 2;
    localparam int RAIL                = 3;
    localparam int LOCK_LOST           = 4;
    localparam int TRIM_RAIL           = 5;

    // The first BLANK cycles after any move of a slicer are not used, because
    // decisions made on the old code are still on their way through the
    // demultiplexers and the 2:1 stage.
    localparam int BLANK        = 8;
    localparam int SLOT         = 64;     // error slicer dwell
    localparam int SLOTS        = 10;     // four levels, then six eye positions
    localparam int DATA_CYCLES  = 32;     // 256 data slicer samples
    localparam int ERROR_CYCLES = 128;    // 256 error slicer samples
    localparam int COUNT_END    = BLANK + ERROR_CYCLES;
    localparam int WINDOW       = 4096;   // 65536 symbols
    localparam int EYE_OFFSET   = 32;     // 8 mV in sixteenths of a code
    localparam int TRIM_STEPS   = 9;      // seven bits, then codes c and c + 1
    localparam int DIVIDE_STEPS = 5;      // quotient bits of the trim fraction
    localparam int SWING_STEPS  = 7;
    localparam int SEED_STAGES  = 6;      // registers from the found code to the seeds
    localparam int ALIGN_CYCLES = 176;    // alignment slot
    localparam int ALIGN_SLOTS  = 10;     // four levels, then three data slicers at two levels
    localparam int COARSE_END   = 80;     // level slots at the coarse step
    localparam int COARSE_GAIN  = 4;      // 1/4 code
    localparam int PAIR_END     = 40;     // data slicer slots at a step of one code
    localparam int PAIR_GAIN    = 16;
    localparam int PAIR_WAIT    = 3;      // cycles from a code to its decisions
    localparam int FINE_GAIN    = 4;      // 1/4 code
    localparam int AVERAGE_FROM = 48;     // the held code averaged over the rest of the slot
    localparam int AVERAGE_BITS = 7;      // 128 cycles
    localparam logic signed [13:0] CODE_TOP = 14'sd2032;   // code 127 in sixteenths

    // ------------------------------------------------------------------------
    // Arithmetic on codes and level estimates
    // ------------------------------------------------------------------------

    // Level estimates, midpoints and slicer zeros are signed, in sixteenths
    // of a DAC code. A zero is the integer trim and a fraction of -8 to 8.
    function automatic logic signed [13:0] zero_of(input logic [6:0] whole, input logic [4:0] part);
        zero_of = $signed({3'b0, whole, 4'b0}) + $signed({{9{part[4]}}, part});
    endfunction

    // The fraction and the rounding half enter below the binary point as one
    // bias of 0 to 16, so every code is rounded once
    function automatic logic [13:0] offset_of(input logic [6:0] whole, input logic [4:0] bias);
        offset_of = {3'b0, whole, 4'b0} + {9'b0, bias};
    endfunction

    function automatic logic [3:0] ones8(input logic [7:0] bits);
        ones8 = '0;
        for (int k = 0; k < 8; k++) ones8 += 4'(bits[k]);
    endfunction

    function automatic logic [4:0] ones16(input logic [15:0] bits);
        ones16 = '0;
        for (int k = 0; k < 16; k++) ones16 += 5'(bits[k]);
    endfunction

    function automatic logic [8:0] distance(input logic [8:0] count, input logic [8:0] centre);
        distance = (count > centre) ? count - centre : centre - count;
    endfunction


    function automatic logic signed [13:0] step_of(input logic signed [2:0] votes, input logic [4:0] gain);
        logic signed [13:0] size;
        size = (votes == 3'sd2 || votes == -3'sd2) ? $signed({8'b0, gain, 1'b0}) : $signed({9'b0, gain});
        if (votes == '0)        step_of = '0;
        else if (votes[2])      step_of = -size;
        else                    step_of = size;
    endfunction

    // A code from sixteenths, rounded once by the bias and saturated
    function automatic logic [6:0] code_of(input logic signed [13:0] sixteenths);
        logic signed [13:0] sum;
        sum = sixteenths >>> 4;
        if (sum < 0)        code_of = 7'd0;
        else if (sum > 127) code_of = 7'd127;
        else                code_of = sum[6:0];
    endfunction

    function automatic logic signed [13:0] widen(input logic [11:0] value);
        widen = {{2{value[11]}}, value};
    endfunction

    function automatic logic signed [13:0] widen_delta(input logic [8:0] value);
        widen_delta = {{5{value[8]}}, value};
    endfunction

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // Per-slicer fields are packed side by side, slicer j at [width * j],
    // and level estimates at [12 * (4 * phase + level)].
    logic [17:0] timer;
    logic [17:0] limit_now;
    logic [17:0] timer_next;
    logic        expired;
    logic [7:0]  step_cycle;
    logic [3:0]  step;
    logic        searching;
    logic [55:0] trial;
    logic [71:0] ones;
    logic [71:0] ones_low;
    logic [55:0] trim;
    logic [39:0] fraction;
    logic [95:0] estimate;
    logic [3:0]  slot;
    logic [5:0]  slot_cycle;
    logic        sweep_locked;
    logic [11:0] sweep_eye;
    logic [11:0] window_cycle;
    logic [11:0] window_eye;
    logic        window_rail;
    logic [71:0] shortfall;       // level l at 18 l
    logic        aligning;
    logic [3:0]  align_slot;
    logic [7:0]  align_cycle;
    logic        settling;        // error slicer on the levels
    logic        owning;          // data slicer on its own levels
    logic        align_open;      // past the blank of the slot
    logic        align_sample;
    logic        pair_coarse;
    logic [4:0]  pair_gain;
    logic [2:0]  own_slot;
    logic [1:0]  settle_level;
    logic [1:0]  align_slicer;
    logic [1:0]  align_level;
    logic        align_last;      // last cycle of a data slicer slot
    logic [5:0]  pair_hot;        // distance of slicer k, level k + s at 2 k + s
    logic [5:0]  pair_hot_next;
    logic        collecting;
    logic [111:0] target;         // midpoint or eye position of slicer j at 14 j
    logic [111:0] target_next;
    logic [111:0] offset;         // integer trim and bias, slicer j at 14 j
    logic [111:0] offset_step;    // error slicer's offset less slicer j's, at 14 j
    logic [119:0] step_parts;     // its lower 7 bits with the borrow, then the upper 7, at 15 j

    assign trims        = trim;
    assign align_sample = align_open && valid;
    assign pair_gain    = pair_coarse ? 5'(PAIR_GAIN) : 5'(FINE_GAIN);
    assign own_slot     = 3'(align_slot - 4'd4);
    always @(*) begin
        for (int i = 0; i < 6; i++) pair_hot_next[i] = (own_slot == 3'(i));
    end

    // The alignment schedule is decoded into registers, so every alignment
    // step runs one cycle behind align_slot and align_cycle. The decoded
    // slot and slicer feed the code and distance adds of the fast loops,
    // which missed 125 MHz at the slow corner behind the decode.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settling     <= 1'b0;
            owning       <= 1'b0;
            align_open   <= 1'b0;
            pair_coarse  <= 1'b0;
            settle_level <= '0;
            align_slicer <= '0;
            align_level  <= '0;
            align_last   <= 1'b0;
            pair_hot     <= '0;
            collecting   <= 1'b0;
        end else begin
            settling     <= aligning && (align_slot < 4'd4);
            owning       <= aligning && (align_slot >= 4'd4);
            align_open   <= aligning && (align_cycle >= 8'(BLANK));
            pair_coarse  <= align_cycle < 8'(PAIR_END);
            settle_level <= align_slot[1:0];
            align_slicer <= 2'(own_slot >> 1);
            align_level  <= 2'(own_slot >> 1) + 2'(own_slot[0]);
            align_last   <= aligning && (align_slot >= 4'd4) && (align_cycle == 8'(ALIGN_CYCLES - 1));
            pair_hot     <= pair_hot_next;
            collecting   <= aligning && (align_slot >= 4'd4) && (align_cycle >= 8'(AVERAGE_FROM - 1))
                            && (align_cycle != 8'(ALIGN_CYCLES - 1));
        end
    end
    assign fractions    = fraction;

    // The next timer value is compared with the limit of the state into a
    // register, so a state ends when its timer reaches the limit. Every state
    // change that restarts the timer clears the comparison, so a limit of
    // zero takes one cycle.
    assign timer_next = timer + 18'd1;

    always @(*) begin
        case (state)
            WAIT_CM:   limit_now = wait_cm;
            TRIM:      limit_now = trim_timeout;
            SETTLE:    limit_now = settle;
            ACQUIRE:   limit_now = acquire_timeout;
            REACQUIRE: limit_now = reacquire_timeout;
            default:   limit_now = 18'h3FFFF;
        endcase
    end

    // ------------------------------------------------------------------------
    // Trim fraction and slicer zeros
    // ------------------------------------------------------------------------

    // The last two search steps leave the counts at codes c and c + 1 in
    // ones_low and ones. The code at which the count would cross 128 is
    // interpolated between them by a restoring division, one quotient bit a
    // cycle, with ones_low holding the remainder and ones the divisor. Counts
    // that do not bracket 128 are loaded as 0 / 1 or 1 / 1, which divide to c
    // and c + 1 exactly, and counts that do not fall with the code (or c at
    // 127) leave the integer trim as it is. The count at c + 1 is nearer to
    // 128 when it lies strictly between the registered bounds taken from the
    // count at c, which is held through the last step.
    logic         dividing;
    logic [7:0]   closer;            // c + 1 nearer to 128 ones than c
    logic [79:0]  near_low;          // 128 less and plus the distance of ones_low, at 10 j
    logic [79:0]  near_high;
    logic [71:0]  remainder_start;
    logic [71:0]  divisor_start;
    logic [71:0]  remainder_next;
    logic [39:0]  quotient_next;
    logic [39:0]  fraction_done;
    logic [39:0]  bias;              // fraction plus 8, slicer j at 5 j
    logic [27:0]  error_zero;        // phase p at 14 p

    assign dividing = (state == TRIM) && (step == 4'(TRIM_STEPS));

    always @(*) begin
        logic signed [9:0] falling;
        logic              upper;
        logic [10:0]       difference;
        logic              taken;
        logic [5:0]        rounded;

        for (int j = 0; j < 8; j++) begin
            closer[j] = (trim[7 * j +: 7] != 7'd127)
                        && ({1'b0, ones[9 * j +: 9]} > near_low[10 * j +: 10])
                        && ({1'b0, ones[9 * j +: 9]} < near_high[10 * j +: 10]);

            // division set-up, at the end of the last count
            falling = $signed({1'b0, ones_low[9 * j +: 9]}) - $signed({1'b0, ones[9 * j +: 9]});
            upper   = closer[j] || (trial[7 * j +: 7] == trim[7 * j +: 7]);
            remainder_start[9 * j +: 9] = ones_low[9 * j +: 9] - 9'd128;
            divisor_start[9 * j +: 9]   = 9'(falling);
            if (trial[7 * j +: 7] == trim[7 * j +: 7] || falling <= 10'sd0) begin
                remainder_start[9 * j +: 9] = 9'(upper);
                divisor_start[9 * j +: 9]   = 9'd1;
            end else if (ones_low[9 * j +: 9] <= 9'd128) begin
                remainder_start[9 * j +: 9] = 9'd0;
                divisor_start[9 * j +: 9]   = 9'd1;
            end else if (ones[9 * j +: 9] >= 9'd128) begin
                remainder_start[9 * j +: 9] = 9'd1;
                divisor_start[9 * j +: 9]   = 9'd1;
            end

            // restoring step, the remainder below the divisor throughout
            difference = {1'b0, ones_low[9 * j +: 9], 1'b0} - {2'b0, ones[9 * j +: 9]};
            taken      = !difference[10];
            remainder_next[9 * j +: 9] = taken ? difference[8:0] : {ones_low[9 * j +: 8], 1'b0};
            quotient_next[5 * j +: 5]  = {fraction[5 * j +: 4], taken};

            // 32nds rounded to 16ths, then taken relative to the integer trim
            rounded = (6'(quotient_next[5 * j +: 5]) + 6'd1) >> 1;
            if (trim[7 * j +: 7] == trial[7 * j +: 7]) rounded = rounded - 6'd16;
            fraction_done[5 * j +: 5] = rounded[4:0];

            bias[5 * j +: 5] = fraction[5 * j +: 5] + 5'd8;
        end
        for (int p = 0; p < 2; p++)
            error_zero[14 * p +: 14] = zero_of(trim[7 * (4 * p + 3) +: 7], fraction[5 * (4 * p + 3) +: 5]);
    end

    // ------------------------------------------------------------------------
    // Samples of the pair
    // ------------------------------------------------------------------------

    // Combinational blocks here use always @(*) because Icarus 13 cannot
    // narrow always_comb sensitivity to constant selects and warns on every
    // build. Synthesis and Verilator treat both alike.

    // For word w (0 older, 1 newer) and phase p, index 2 w + p: the data
    // decisions of the newest symbol d3, which the error bit belongs to.
    logic [11:0] newest;      // thermometer at 3 (2 w + p)
    logic [7:0]  decided;     // level at 2 (2 w + p)
    logic [3:0]  error_bit;
    logic [31:0] ones_now;    // slicer j at 4 j

    always @(*) begin
        for (int w = 0; w < 2; w++) begin
            for (int p = 0; p < 2; p++) begin
                for (int s = 0; s < 3; s++)
                    newest[3 * (2 * w + p) + s] = therm[(1 - w) * 24 + p * 12 + s * 4 + 3];
                decided[2 * (2 * w + p) +: 2] = {newest[3 * (2 * w + p) + 1],
                                                 newest[3 * (2 * w + p) + 1] ^ newest[3 * (2 * w + p)]
                                                 ^ newest[3 * (2 * w + p) + 2]};
                error_bit[2 * w + p] = err[(1 - w) * 2 + p];
            end
        end
        for (int p = 0; p < 2; p++) begin
            for (int k = 0; k < 3; k++)
                ones_now[4 * (4 * p + k) +: 4] = ones8({therm[24 + p * 12 + k * 4 +: 4],
                                                        therm[p * 12 + k * 4 +: 4]});
            ones_now[4 * (4 * p + 3) +: 4] = 4'(err[2 + p]) + 4'(err[p]);
        end
    end

    // ------------------------------------------------------------------------
    // Level tracking and eye counts
    // ------------------------------------------------------------------------

    logic        tracking_state;
    logic        settled_slot;
    logic        tracking;
    logic        eye_slot;
    logic [1:0]  eye_midpoint;
    logic        eye_below;
    logic [59:0] steps;            // net step v - 2 at 12 v
    logic [27:0] estimate_low;     // phase p at 14 p
    logic [27:0] estimate_high;
    logic [95:0] estimate_next;
    logic [7:0]  rail_hit;
    logic [2:0]  eye_hits;
    logic [2:0]  eye_seen;         // eye hits of the cycle before
    logic [7:0]  rail_hits;        // bound hits of the cycle before
    logic        rail_tracked;     // and the estimates moving then
    logic        rail_seen;
    logic [83:0] midpoint;         // phase p, midpoint m at 14 (3 p + m)
    logic [83:0] midpoint_held;

    assign rail_seen      = rail_hits != '0;
    assign settled_slot   = valid && tracking_state && (slot_cycle >= 6'(BLANK));
    assign tracking       = settled_slot && (slot < 4'd4);
    assign eye_slot       = settled_slot && (slot >= 4'd4);
    assign eye_midpoint   = 2'((slot - 4'd4) >> 1);
    assign eye_below      = slot[0];

    // The state and the alignment decode reach the estimate adds through
    // registers, so tracking follows a state change one cycle late. The
    // five net steps, and the bounds less each of them, are registered with
    // the gain, so the estimate add takes two registers and no negation.
    logic [3:0]   gain_next;
    logic [59:0]  steps_next;
    logic [139:0] low_bounds_next;     // phase p, step v - 2 at 14 (5 p + v)
    logic [139:0] high_bounds_next;
    logic [139:0] low_bounds;
    logic [139:0] high_bounds;

    always @(*) begin
        logic signed [13:0] change;

        gain_next = (aligning && (align_slot < 4'd4))
                    ? ((align_cycle < 8'(COARSE_END)) ? 4'(COARSE_GAIN) : gain_acquire)
                    : (state == MISSION) ? gain_mission : gain_acquire;
        for (int p = 0; p < 2; p++) begin
            for (int v = 0; v < 5; v++) begin
                change = step_of(3'(v - 2), {1'b0, gain_next});
                steps_next[12 * v +: 12] = change[11:0];
                low_bounds_next[14 * (5 * p + v) +: 14]  = $signed(estimate_low[14 * p +: 14]) - change;
                high_bounds_next[14 * (5 * p + v) +: 14] = $signed(estimate_high[14 * p +: 14]) - change;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking_state <= 1'b0;
            steps          <= '0;
            low_bounds     <= '0;
            high_bounds    <= '0;
            eye_seen       <= '0;
            rail_hits      <= '0;
            rail_tracked   <= 1'b0;
        end else begin
            tracking_state <= ((state == ACQUIRE) || (state == MISSION) || (state == REACQUIRE && !searching))
                              && !aligning;
            steps          <= steps_next;
            low_bounds     <= low_bounds_next;
            high_bounds    <= high_bounds_next;
            eye_seen       <= eye_hits;
            rail_hits      <= rail_hit;
            rail_tracked   <= tracking_state || settling;
        end
    end

    // Both words of the pair vote, and the estimate takes the net step in
    // one add. The five possible steps are added and checked against the
    // bounds ahead of the vote, which only selects the result. A step is
    // checked as the estimate against the bound less the step.
    always @(*) begin
        logic signed [2:0]  votes;
        logic signed [13:0] value;
        logic signed [11:0] moved;
        logic signed [13:0] low;
        logic signed [13:0] high;
        logic               below;
        logic               above;
        logic               between;
        logic [59:0]        candidates;
        logic [4:0]         rails;
        logic [2:0]         pick;

        rail_hit = '0;
        eye_hits = '0;
        for (int p = 0; p < 2; p++) begin
            low  = $signed(estimate_low[14 * p +: 14]);
            high = $signed(estimate_high[14 * p +: 14]);
            for (int m = 0; m < 3; m++)
                midpoint[14 * (3 * p + m) +: 14] = (widen(estimate[12 * (4 * p + m) +: 12])
                                                   + widen(estimate[12 * (4 * p + m + 1) +: 12])) >>> 1;

            for (int k = 0; k < 4; k++) begin
                votes = '0;
                for (int w = 0; w < 2; w++) begin
                    if (((tracking && slot[1:0] == 2'(k)) || (settling && align_sample && settle_level == 2'(k)))
                        && decided[2 * (2 * w + p) +: 2] == 2'(k)) begin
                        if (error_bit[2 * w + p]) votes = votes + 3'sd1;
                        else                      votes = votes - 3'sd1;
                    end
                end

                // every net step at once, then the vote picks one
                value = widen(estimate[12 * (4 * p + k) +: 12]);
                for (int v = 0; v < 5; v++) begin
                    moved  = 12'(value[11:0] + steps[12 * v +: 12]);
                    below  = value < $signed(low_bounds[14 * (5 * p + v) +: 14]);
                    above  = value > $signed(high_bounds[14 * (5 * p + v) +: 14]);
                    rails[v] = below || above;
                    if (below)      candidates[12 * v +: 12] = low[11:0];
                    else if (above) candidates[12 * v +: 12] = high[11:0];
                    else            candidates[12 * v +: 12] = moved;
                end
                pick = 3'(votes + 3'sd2);
                rail_hit[4 * p + k] = rails[pick];
                estimate_next[12 * (4 * p + k) +: 12] = candidates[12 * pick +: 12];
            end

            // A sample lies between the data slicer on the midpoint and the
            // error slicer 8 mV beside it
            for (int w = 0; w < 2; w++) begin
                between = eye_below ? (!newest[3 * (2 * w + p) + int'(eye_midpoint)] && error_bit[2 * w + p])
                                   : (newest[3 * (2 * w + p) + int'(eye_midpoint)] && !error_bit[2 * w + p]);
                if (eye_slot && between) eye_hits = eye_hits + 3'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Level occupancy and lock windows
    // ------------------------------------------------------------------------

    // Level counts are registered before they are taken off, and each
    // level's verdict is registered too, so a window is judged on the 4094
    // cycles (65504 symbols) that end three cycles before it. The count runs
    // down from OCCUPANCY_MIN and stops once it is spent, because a 16-bit
    // magnitude compare against the register missed 125 MHz at the slow
    // corner.
    logic [19:0] level_hits_now;   // level l at 5 l
    logic [19:0] level_hits;
    logic [71:0] shortfall_next;
    logic [3:0]  reached;
    logic [11:0] window_eye_next;
    logic [11:0] sweep_eye_next;
    logic        window_end;
    logic        window_pass;
    logic        window_closed;
    logic        window_passed;
    logic        sweep_end;
    logic        sweep_pass;

    always @(*) begin
        logic [15:0] hits;

        for (int level = 0; level < 4; level++) begin
            for (int s = 0; s < 16; s++)
                hits[s] = ({symbols[2 * s + 1], symbols[2 * s + 1] ^ symbols[2 * s]} == 2'(level));
            level_hits_now[5 * level +: 5] = valid ? ones16(hits) : 5'd0;
            shortfall_next[18 * level +: 18] = shortfall[18 * level + 17]
                                               ? shortfall[18 * level +: 18]
                                               : shortfall[18 * level +: 18] - 18'(level_hits[5 * level +: 5]);
        end
        window_eye_next = (window_eye > 12'hFF8) ? 12'hFFF : window_eye + 12'(eye_seen);
        sweep_eye_next  = (sweep_eye > 12'hFF8)  ? 12'hFFF : sweep_eye + 12'(eye_seen);
    end

    assign window_end  = (window_cycle == 12'(WINDOW - 1));
    assign window_pass = (reached == 4'hF) && (window_eye_next <= eye_limit) && !window_rail && !rail_seen;

    // The verdict of a window is registered and acted on a cycle after its
    // end, and a pending verdict is dropped whenever the window restarts.
    // Eye hits and bound hits are counted a cycle after their sample, so
    // those of the last cycle of a window fall into the next one.
    assign sweep_end   = (slot == 4'(SLOTS - 1)) && (slot_cycle == 6'(SLOT - 1));
    assign sweep_pass  = sweep_locked && checker_locked && (sweep_eye_next <= eye_limit);

    // ------------------------------------------------------------------------
    // Alignment of the data slicers to the error slicer
    // ------------------------------------------------------------------------

    // The level estimates are in the error slicer's scale, and a data slicer
    // whose gain differs by a few percent sits several mV off its midpoint.
    // Before MISSION the error slicer first settles the four estimates, each
    // slot at the coarse step and then the ACQUIRE step. It is then placed on
    // each level estimate beside a data slicer's midpoint in turn, and the
    // data slicer on the same estimate plus its own distance. Only a sample
    // that falls between the two moves the distance, towards the error
    // slicer, so the spread of the level drops out. The codes toggle once the
    // two meet, and the held code is averaged over the rest of the slot to
    // keep the fraction of a code between them. Half the sum of the slicer's
    // two distances is added to its midpoint from then on.
    logic [107:0] delta;          // phase p, slicer k, level k + s at 9 (6 p + 2 k + s)
    logic [107:0] delta_next;
    logic [83:0]  correction;     // phase p, slicer k at 14 (3 p + k)
    logic [83:0]  correction_held;
    logic [27:0]  own_level_next; // phase p at 14 p
    logic [27:0]  own_offset_next;
    logic [27:0]  own_level;      // level estimate of the slicer aligned
    logic [27:0]  own_offset;     // and its offset
    logic [27:0]  own_base;       // their sum
    logic [13:0]  own_code_next;  // its code, phase p at 7 p
    logic [13:0]  own_code;
    logic [27:0]  own_step_next;
    logic [27:0]  own_step;       // its offset step
    logic [27:0]  own_delta;
    logic [27:0]  held;           // phase p at 14 p
    logic [27:0]  held_next;
    logic [33:0]  held_sum;       // phase p at 17 p
    logic [33:0]  held_sum_next;

    // The distance is registered from the codes held, so the sum collects
    // the 128 distances held from cycle AVERAGE_FROM - 2 on (one cycle later
    // with the registered schedule).
    logic [7:0]   pair_wait;      // phase p at 4 p
    logic [7:0]   pair_wait_next;
    logic [1:0]   pair_ready;     // phase p's wait is zero, registered with it

    // The distance of the pair aligned is kept in its own register beside
    // the distances, so the distance step needs no selection. It follows the
    // distance written, and takes the next pair's distance when the pair
    // changes.
    logic [17:0]  own_pair;       // phase p at 9 p
    logic [17:0]  own_pair_next;

    always @(*) begin
        logic [8:0]         paired;
        logic [2:0]         slicer;
        logic signed [13:0] level;
        logic signed [2:0]  votes;
        logic signed [13:0] moved;
        logic [7:0]         code_step;
        logic [44:0]        candidates;
        logic [8:0]         written;

        delta_next     = delta;
        held_sum_next  = held_sum;
        pair_wait_next = pair_wait;
        for (int p = 0; p < 2; p++) begin
            for (int k = 0; k < 3; k++)
                correction[14 * (3 * p + k) +: 14] = (widen_delta(delta[9 * (6 * p + 2 * k) +: 9])
                                                     + widen_delta(delta[9 * (6 * p + 2 * k + 1) +: 9])) >>> 1;

            paired = own_pair[9 * p +: 9];
            slicer     = 3'(4 * p) + 3'(align_slicer);
            level      = widen(estimate[12 * (4 * p + int'(align_level)) +: 12]);
            own_level_next[14 * p +: 14]  = level;
            own_offset_next[14 * p +: 14] = offset[14 * slicer +: 14];
            own_delta[14 * p +: 14] = widen_delta(paired);

            // Distance between the codes held now, each with its own trim
            // fraction. Measured from the error slicer's code, not from the
            // estimate, so a pair that meets on one code keeps no rounding.
            // The aligned slicer's code is kept in its own register beside
            // the codes, so the distance needs no selection.
            code_step = {1'b0, own_code[7 * p +: 7]} - {1'b0, codes[7 * (4 * p + 3) +: 7]};
            held_next[14 * p +: 14] = $signed({{2{code_step[7]}}, code_step, 4'b0})
                                    + $signed(own_step[14 * p +: 14]);
            own_step_next[14 * p +: 14] = offset_step[14 * slicer +: 14];

            // After a move the decisions on the old code are still on their
            // way, so none is taken for PAIR_WAIT cycles to avoid overshoot.
            votes = '0;
            if (!pair_ready[p])
                pair_wait_next[4 * p +: 4] = pair_wait[4 * p +: 4] - 4'd1;
            else for (int w = 0; w < 2; w++) begin
                if (owning && align_sample
                    && newest[3 * (2 * w + p) + int'(align_slicer)] != error_bit[2 * w + p]) begin
                    if (newest[3 * (2 * w + p) + int'(align_slicer)]) votes = votes + 3'sd1;
                    else                                              votes = votes - 3'sd1;
                    pair_wait_next[4 * p +: 4] = 4'(PAIR_WAIT);
                end
            end

            // every step at once, then the vote picks one
            for (int v = 0; v < 5; v++) begin
                moved = widen_delta(paired) + step_of(3'(v - 2), pair_gain);
                if (moved > 14'sd255)       moved = 14'sd255;
                else if (moved < -14'sd255) moved = -14'sd255;
                candidates[9 * v +: 9] = moved[8:0];
            end

            // The sum starts from half a step, so the shift rounds
            held_sum_next[17 * p +: 17] = $signed(held_sum[17 * p +: 17])
                                        + $signed({{3{held[14 * p + 13]}}, held[14 * p +: 14]});
            moved = 14'($signed(held_sum[17 * p +: 17]) >>> AVERAGE_BITS);
            if (moved > 14'sd255)       moved = 14'sd255;
            else if (moved < -14'sd255) moved = -14'sd255;
            written = align_last ? moved[8:0] : candidates[9 * (3'(votes + 3'sd2)) +: 9];
            for (int i = 0; i < 6; i++)
                if (pair_hot[i]) delta_next[9 * (6 * p + i) +: 9] = written;

            // A pair's distance is not written in the cycle before it
            // becomes the pair aligned, so it is taken from the register.
            own_pair_next[9 * p +: 9] = '0;
            if (pair_hot_next == pair_hot) begin
                if (pair_hot != '0) own_pair_next[9 * p +: 9] = written;
            end else begin
                for (int i = 0; i < 6; i++)
                    if (pair_hot_next[i]) own_pair_next[9 * p +: 9] = own_pair_next[9 * p +: 9] | delta[9 * (6 * p + i) +: 9];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------

    // The midpoints and corrections are registered, then the midpoint
    // targets of the data slicers and the eye positions of the error slicer,
    // and their codes are formed a cycle after that.
    // The codes on a level estimate and on an alignment pair close the fast
    // loops, so they are still formed in the same cycle as before. The level
    // estimate and offset of the slicer aligned are taken and added two
    // cycles ahead, and its offset step a cycle ahead, because the estimates
    // hold still through the data slicer slots and the offsets after trim.
    logic [55:0] codes_next;
    logic [55:0] tracked;

    always @(*) begin
        logic signed [13:0] eye;
        logic               direct;
        logic [1:0]         chosen;
        logic [27:0]        level_codes;

        for (int p = 0; p < 2; p++) begin
            for (int k = 0; k < 3; k++)
                target_next[14 * (4 * p + k) +: 14] = midpoint_held[14 * (3 * p + k) +: 14]
                                                    + correction_held[14 * (3 * p + k) +: 14];
            // In the level slots the eye index runs past the last midpoint,
            // and the target is not used.
            eye = midpoint_held[14 * (3 * p + ((eye_midpoint == 2'd3) ? 2 : int'(eye_midpoint))) +: 14];
            if (eye_below) target_next[14 * (4 * p + 3) +: 14] = eye - 14'(EYE_OFFSET);
            else           target_next[14 * (4 * p + 3) +: 14] = eye + 14'(EYE_OFFSET);

            // data slicers on their targets, or the one aligned on its level
            own_code_next[7 * p +: 7] = code_of($signed(own_base[14 * p +: 14]) + $signed(own_delta[14 * p +: 14]));
            for (int k = 0; k < 3; k++) begin
                if (owning && align_slicer == 2'(k))
                    tracked[7 * (4 * p + k) +: 7] = own_code_next[7 * p +: 7];
                else
                    tracked[7 * (4 * p + k) +: 7] = code_of($signed(target[14 * (4 * p + k) +: 14])
                                                            + $signed(offset[14 * (4 * p + k) +: 14]));
            end

            // Error slicer on a level estimate, or on the registered eye
            // position. The code of every level is formed before the choice.
            for (int l = 0; l < 4; l++)
                level_codes[7 * l +: 7] = code_of(widen(estimate[12 * (4 * p + l) +: 12])
                                                  + $signed(offset[14 * (4 * p + 3) +: 14]));
            if (settling)    chosen = settle_level;
            else if (owning) chosen = align_level;
            else             chosen = slot[1:0];
            direct = settling || owning || (slot < 4'd4);
            if (direct) tracked[7 * (4 * p + 3) +: 7] = level_codes[7 * chosen +: 7];
            else        tracked[7 * (4 * p + 3) +: 7] = code_of($signed(target[14 * (4 * p + 3) +: 14])
                                                                + $signed(offset[14 * (4 * p + 3) +: 14]));
            if (state == REACQUIRE && searching) tracked[7 * (4 * p + 3) +: 7] = trial[7 * (4 * p + 3) +: 7];
        end

        case (state)
            RESET, WAIT_CM: codes_next = '0;
            TRIM:           codes_next = trial;
            FAIL:           codes_next = codes;
            default:        codes_next = tracked;
        endcase
    end

    // ------------------------------------------------------------------------
    // Seeds of the level estimates
    // ------------------------------------------------------------------------

    // From the swing register after trim, and in REACQUIRE from the code
    // that each error slicer found, taken as the present top level. The
    // level found, the outer level, its third (in two adds), the bound
    // checks and the limited seeds are registered in turn, so REACQUIRE
    // loads them SEED_STAGES cycles after its search, within the blank of
    // the first slot. A negated seed is checked against the negated bounds.
    logic [27:0] found_next;      // phase p at 14 p
    logic [27:0] found_held;
    logic        reacquiring;
    logic [27:0] outer_next;
    logic [27:0] outer;
    logic [87:0] third_parts_next;
    logic [87:0] third_parts;     // phase p, 80 and 5 times the outer level at 44 p
    logic [27:0] third_next;
    logic [27:0] outer_held;
    logic [27:0] outer_kept;
    logic [27:0] third_held;
    logic [27:0] outer_late;
    logic [27:0] third_late;
    logic [7:0]  below_next;      // phase p, seed s at 4 p + s (outer, inner, -inner, -outer)
    logic [7:0]  above_next;
    logic [7:0]  seed_below;
    logic [7:0]  seed_above;
    logic [27:0] zero_low;        // lower bound negated, phase p at 14 p
    logic [27:0] zero_high;       // upper bound negated
    logic [95:0] seeded;
    logic [95:0] seed;

    always @(*) begin
        logic signed [13:0] found;
        logic signed [21:0] level;
        logic signed [13:0] low;
        logic signed [13:0] high;
        logic signed [13:0] outer_value;
        logic signed [13:0] inner_value;
        logic signed [13:0] value;

        for (int p = 0; p < 2; p++) begin
            found_next[14 * p +: 14] = $signed({3'b0, trial[7 * (4 * p + 3) +: 7], 4'b0}) - $signed(zero_low[14 * p +: 14]);
            found = $signed(found_held[14 * p +: 14]);
            if (reacquiring)
                outer_next[14 * p +: 14] = (found < 14'sd16) ? 14'sd16 : found;
            else
                outer_next[14 * p +: 14] = $signed({3'b0, swing, 4'b0});

            // a third as 85 / 256 of the outer level
            level = 22'($signed(outer[14 * p +: 14]));
            third_parts_next[44 * p +: 22]      = (level <<< 6) + (level <<< 4);
            third_parts_next[44 * p + 22 +: 22] = (level <<< 2) + level;
            third_next[14 * p +: 14] = 14'((third_parts[44 * p +: 22] + third_parts[44 * p + 22 +: 22]) >> 8);

            // bound checks
            low         = $signed(estimate_low[14 * p +: 14]);
            high        = $signed(estimate_high[14 * p +: 14]);
            outer_value = $signed(outer_kept[14 * p +: 14]);
            inner_value = $signed(third_held[14 * p +: 14]);
            below_next[4 * p]     = outer_value < low;
            above_next[4 * p]     = outer_value > high;
            below_next[4 * p + 1] = inner_value < low;
            above_next[4 * p + 1] = inner_value > high;
            below_next[4 * p + 2] = inner_value > $signed(zero_low[14 * p +: 14]);
            above_next[4 * p + 2] = inner_value < $signed(zero_high[14 * p +: 14]);
            below_next[4 * p + 3] = outer_value > $signed(zero_low[14 * p +: 14]);
            above_next[4 * p + 3] = outer_value < $signed(zero_high[14 * p +: 14]);

            // limited seeds, the outer level in the top field
            for (int k = 0; k < 4; k++) begin
                case (k)
                    0:       value = $signed(outer_late[14 * p +: 14]);
                    1:       value = $signed(third_late[14 * p +: 14]);
                    2:       value = -$signed(third_late[14 * p +: 14]);
                    default: value = -$signed(outer_late[14 * p +: 14]);
                endcase
                if (seed_below[4 * p + k])      seeded[48 * p + 12 * (3 - k) +: 12] = low[11:0];
                else if (seed_above[4 * p + k]) seeded[48 * p + 12 * (3 - k) +: 12] = high[11:0];
                else                            seeded[48 * p + 12 * (3 - k) +: 12] = value[11:0];
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            found_held  <= '0;
            reacquiring <= 1'b0;
            outer       <= '0;
            third_parts <= '0;
            outer_held  <= '0;
            outer_kept  <= '0;
            third_held  <= '0;
            outer_late  <= '0;
            third_late  <= '0;
            seed_below  <= '0;
            seed_above  <= '0;
            zero_low    <= '0;
            zero_high   <= '0;
            seed        <= '0;
        end else begin
            found_held  <= found_next;
            reacquiring <= state == REACQUIRE;
            outer       <= outer_next;
            third_parts <= third_parts_next;
            outer_held  <= outer;
            outer_kept  <= outer_held;
            third_held  <= third_next;
            outer_late  <= outer_kept;
            third_late  <= third_held;
            seed_below  <= below_next;
            seed_above  <= above_next;
            seed        <= seeded;
            for (int p = 0; p < 2; p++) begin
                zero_low[14 * p +: 14]  <= error_zero[14 * p +: 14];
                zero_high[14 * p +: 14] <= $signed(error_zero[14 * p +: 14]) - CODE_TOP;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            trained      <= 1'b0;
            ctle_off     <= 1'b1;
            codes        <= '0;
            timer        <= '0;
            expired      <= 1'b0;
            step_cycle   <= '0;
            step         <= '0;
            searching    <= 1'b0;
            trial        <= '0;
            ones         <= '0;
            ones_low     <= '0;
            trim         <= '0;
            fraction     <= '0;
            estimate     <= '0;
            slot         <= '0;
            slot_cycle   <= '0;
            sweep_locked <= 1'b0;
            sweep_eye    <= '0;
            window_cycle  <= '0;
            window_closed <= 1'b0;
            window_passed <= 1'b0;
            window_eye   <= '0;
            window_rail  <= 1'b0;
            shortfall    <= {4{18'h0FFFF}};
            level_hits   <= '0;
            reached      <= '0;
            eye_count    <= '0;
            flag_set     <= '0;
            aligning     <= 1'b0;
            align_slot   <= '0;
            align_cycle  <= '0;
            delta        <= '0;
            own_pair     <= '0;
            held         <= '0;
            held_sum     <= {17'sd64, 17'sd64};
            target       <= '0;
            near_low     <= '0;
            near_high    <= '0;
            midpoint_held   <= '0;
            own_level       <= '0;
            own_offset      <= '0;
            own_code        <= '0;
            own_base        <= '0;
            own_step        <= '0;
            correction_held <= '0;
            offset       <= '0;
            offset_step  <= '0;
            step_parts   <= '0;
            estimate_low  <= '0;
            estimate_high <= '0;
            pair_wait    <= '0;
            pair_ready   <= 2'b11;
        end else begin
            codes    <= codes_next;
            flag_set <= '0;
            if (timer != 18'h3FFFF) timer <= timer_next;
            expired <= (timer_next >= limit_now);

            // error slicer schedule
            slot_cycle <= slot_cycle + 6'd1;
            if (slot_cycle == 6'(SLOT - 1))
                slot <= (slot == 4'(SLOTS - 1)) ? 4'd0 : slot + 4'd1;

            // search steps, each counting 256 samples a slicer after the blank
            step_cycle <= (step_cycle == 8'(COUNT_END)) ? 8'd0 : step_cycle + 8'd1;
            for (int j = 0; j < 8; j++) begin
                if (step_cycle == 8'(COUNT_END))
                    ones[9 * j +: 9] <= '0;
                else if (valid && !dividing && step_cycle >= 8'(BLANK)
                         && step_cycle < 8'(BLANK + ((j % 4 == 3) ? ERROR_CYCLES : DATA_CYCLES)))
                    ones[9 * j +: 9] <= ones[9 * j +: 9] + 9'(ones_now[4 * j +: 4]);
            end

            // tracking, monitor windows and sweeps
            delta     <= delta_next;
            own_pair  <= own_pair_next;
            pair_wait <= owning ? pair_wait_next : '0;
            for (int p = 0; p < 2; p++)
                pair_ready[p] <= !owning || (pair_wait_next[4 * p +: 4] == '0);
            held     <= held_next;
            held_sum <= collecting ? held_sum_next : {17'sd64, 17'sd64};
            target   <= target_next;
            for (int j = 0; j < 8; j++) begin
                near_low[10 * j +: 10]  <= 10'd128 - 10'(distance(ones_low[9 * j +: 9], 9'd128));
                near_high[10 * j +: 10] <= 10'd128 + 10'(distance(ones_low[9 * j +: 9], 9'd128));
            end
            midpoint_held   <= midpoint;
            own_level       <= own_level_next;
            own_offset      <= own_offset_next;
            own_code        <= own_code_next;
            own_base        <= own_level + own_offset;
            own_step        <= own_step_next;
            correction_held <= correction;
            for (int j = 0; j < 8; j++) begin
                offset[14 * j +: 14]        <= offset_of(trim[7 * j +: 7], bias[5 * j +: 5]);

                // offset step by halves over two cycles
                step_parts[15 * j +: 8]     <= {1'b0, offset[14 * (4 * (j / 4) + 3) +: 7]} - {1'b0, offset[14 * j +: 7]};
                step_parts[15 * j + 8 +: 7] <= offset[14 * (4 * (j / 4) + 3) + 7 +: 7] - offset[14 * j + 7 +: 7];
                offset_step[14 * j +: 14]   <= {step_parts[15 * j + 8 +: 7] - 7'(step_parts[15 * j + 7]),
                                                step_parts[15 * j +: 7]};
            end
            for (int p = 0; p < 2; p++) begin
                estimate_low[14 * p +: 14]  <= -error_zero[14 * p +: 14];
                estimate_high[14 * p +: 14] <= CODE_TOP - $signed(error_zero[14 * p +: 14]);
            end
            if (tracking_state || settling) estimate <= estimate_next;
            if (rail_tracked && rail_seen) flag_set[RAIL] <= 1'b1;
            window_cycle  <= window_cycle + 12'd1;
            window_closed <= window_end;
            window_passed <= window_pass;
            window_eye   <= window_eye_next;
            window_rail  <= window_rail || rail_seen;
            shortfall    <= shortfall_next;
            level_hits   <= level_hits_now;
            for (int level = 0; level < 4; level++)
                reached[level] <= shortfall[18 * level + 17] || (shortfall[18 * level +: 18] == '0);
            sweep_eye    <= sweep_eye_next;
            sweep_locked <= sweep_locked && (checker_locked || !valid);
            if (window_end) begin
                window_eye  <= '0;
                window_rail <= 1'b0;
                shortfall   <= {4{2'b0, occupancy_min}};
                reached     <= '0;
                eye_count   <= window_eye_next;
            end
            if (sweep_end) begin
                sweep_eye    <= '0;
                sweep_locked <= 1'b1;
            end

            // alignment before MISSION, with no time-out as it has a fixed length
            if (aligning) begin
                align_cycle <= (align_cycle == 8'(ALIGN_CYCLES - 1)) ? 8'd0 : align_cycle + 8'd1;
                if (align_cycle == 8'(ALIGN_CYCLES - 1)) begin
                    align_slot <= align_slot + 4'd1;
                    if (align_slot == 4'(ALIGN_SLOTS - 1)) begin
                        aligning     <= 1'b0;
                        state        <= MISSION;
                        trained       <= 1'b1;
                        window_cycle  <= '0;
                        window_closed <= 1'b0;
                        window_eye   <= '0;
                        window_rail  <= 1'b0;
                        shortfall    <= {4{2'b0, occupancy_min}};
                        reached      <= '0;
                    end
                end
            end else case (state)
                RESET: begin
                    state    <= WAIT_CM;
                    timer    <= '0;
                    expired  <= 1'b0;
                    ctle_off <= 1'b1;
                    trained  <= 1'b0;
                end

                WAIT_CM: begin
                    if (expired) begin
                        state      <= TRIM;
                        timer      <= '0;
                        expired    <= 1'b0;
                        step       <= '0;
                        step_cycle <= '0;
                        ones       <= '0;
                        for (int j = 0; j < 8; j++) trial[7 * j +: 7] <= 7'h40;
                    end
                end

                // Binary search for 50% ones, then the nearer of codes c and
                // c + 1, then the fraction of a code at which the count
                // crosses 128
                TRIM: begin
                    if (expired) begin
                        state                    <= FAIL;
                        flag_set[TRIM_TIMED_OUT] <= 1'b1;
                    end else if (dividing) begin
                        ones_low <= remainder_next;
                        fraction <= (step_cycle == 8'(DIVIDE_STEPS - 1)) ? fraction_done : quotient_next;
                        if (step_cycle == 8'(DIVIDE_STEPS - 1)) begin
                            state   <= SETTLE;
                            timer   <= '0;
                            expired <= 1'b0;
                        end
                    end else if (step_cycle == 8'(COUNT_END)) begin
                        step <= step + 4'd1;
                        for (int j = 0; j < 8; j++) begin
                            if (step < 4'd7) begin
                                if (ones[9 * j +: 9] <= 9'd128) trial[7 * j + 6 - int'(step)] <= 1'b0;
                                if (step < 4'd6)                trial[7 * j + 5 - int'(step)] <= 1'b1;
                            end else if (step == 4'd7) begin
                                trim[7 * j +: 7]     <= trial[7 * j +: 7];
                                ones_low[9 * j +: 9] <= ones[9 * j +: 9];
                                if (trial[7 * j +: 7] != 7'd127) trial[7 * j +: 7] <= trial[7 * j +: 7] + 7'd1;
                            end else begin
                                if (closer[j]) trim[7 * j +: 7] <= trial[7 * j +: 7];
                                ones_low[9 * j +: 9] <= remainder_start[9 * j +: 9];
                                ones[9 * j +: 9]     <= divisor_start[9 * j +: 9];
                            end
                        end
                    end
                end

                SETTLE: begin
                    ctle_off <= 1'b0;
                    estimate <= seed;
                    for (int j = 0; j < 8; j++)
                        if (trim[7 * j +: 7] == 7'd0 || trim[7 * j +: 7] == 7'd127) flag_set[TRIM_RAIL] <= 1'b1;
                    if (expired) begin
                        state        <= ACQUIRE;
                        timer        <= '0;
                        expired      <= 1'b0;
                        slot         <= '0;
                        slot_cycle   <= '0;
                        sweep_eye    <= '0;
                        sweep_locked <= 1'b1;
                    end
                end

                // Lock on zero checker errors over a whole sweep (10240
                // symbols) and an empty inner eye, then alignment
                ACQUIRE: begin
                    if (expired) begin
                        state                       <= FAIL;
                        flag_set[ACQUIRE_TIMED_OUT] <= 1'b1;
                    end else if (sweep_end) begin
                        eye_count <= sweep_eye_next;
                        if (sweep_pass) begin
                            aligning    <= 1'b1;
                            align_slot  <= '0;
                            align_cycle <= '0;
                        end
                    end
                end

                // The checker is not consulted, because live traffic is not PRBS7
                MISSION: begin
                    if (window_closed && !window_passed) begin
                        state               <= REACQUIRE;
                        trained             <= 1'b0;
                        timer               <= '0;
                        expired             <= 1'b0;
                        searching           <= 1'b1;
                        step                <= '0;
                        step_cycle          <= '0;
                        ones                <= '0;
                        trial[7 * 3 +: 7]   <= 7'h40;
                        trial[7 * 7 +: 7]   <= 7'h40;
                        flag_set[LOCK_LOST] <= 1'b1;
                    end
                end

                // The error slicers search for the code with one sample in
                // eight above it, the median of the top level, and the
                // estimates are reseeded from it. A passed window leads to
                // alignment, and a failed window or a time-out starts the
                // search again.
                REACQUIRE: begin
                    if (expired) begin
                        flag_set[REACQUIRE_TIMED_OUT] <= 1'b1;
                        timer                         <= '0;
                        expired                       <= 1'b0;
                        searching                     <= 1'b1;
                        step                          <= '0;
                        step_cycle                    <= '0;
                        ones                          <= '0;
                        trial[7 * 3 +: 7]             <= 7'h40;
                        trial[7 * 7 +: 7]             <= 7'h40;
                    end else if (searching) begin
                        if (step_cycle == 8'(COUNT_END)) begin
                            step <= step + 4'd1;
                            for (int p = 0; p < 2; p++) begin
                                if (ones[9 * (4 * p + 3) +: 9] <= 9'd32) trial[7 * (4 * p + 3) + 6 - int'(step)] <= 1'b0;
                                if (step < 4'd6)                         trial[7 * (4 * p + 3) + 5 - int'(step)] <= 1'b1;
                            end
                            if (step == 4'(SWING_STEPS - 1)) searching <= 1'b0;
                        end
                    end else if (step == 4'(SWING_STEPS)) begin
                        step          <= step + 4'd1;
                        slot          <= '0;
                        slot_cycle    <= '0;
                        window_cycle  <= '0;
                        window_closed <= 1'b0;
                        window_eye    <= '0;
                        window_rail   <= 1'b0;
                        shortfall     <= {4{2'b0, occupancy_min}};
                        reached       <= '0;
                    end else if (step == 4'(SWING_STEPS + SEED_STAGES)) begin
                        estimate <= seed;
                        step     <= '0;
                    end else if (step > 4'(SWING_STEPS)) begin
                        step <= step + 4'd1;
                    end else if (window_closed) begin
                        if (window_passed) begin
                            aligning    <= 1'b1;
                            align_slot  <= '0;
                            align_cycle <= '0;
                        end else begin
                            searching         <= 1'b1;
                            step              <= '0;
                            step_cycle        <= '0;
                            ones              <= '0;
                            trial[7 * 3 +: 7] <= 7'h40;
                            trial[7 * 7 +: 7] <= 7'h40;
                        end
                    end
                end

                FAIL: ;

                default: state <= RESET;
            endcase

            if (restart) begin
                state    <= RESET;
                trained  <= 1'b0;
                aligning <= 1'b0;
            end
        end
    end

endmodule
