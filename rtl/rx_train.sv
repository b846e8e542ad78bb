// Training sequencer

module rx_train #(
    parameter int SETTLE_WORDS = 16,
    parameter int VOTE_WORDS = 8,
    parameter int DWELL_WORDS = 512,
    parameter int AVERAGE_WORDS = 256,
    parameter int VERIFY_WORDS = 256,
    parameter int CAL_TIMEOUT = 8192,
    parameter int LOCK_TIMEOUT = 2048,
    parameter int ADAPT_TIMEOUT = 16384,
    parameter int VERIFY_TIMEOUT = 8192
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        command_valid,
    input  logic [2:0]  command_kind,
    input  logic [3:0]  command_index,
    input  logic [7:0]  command_value,

    input  logic [63:0] word,
    input  logic [31:0] reference_msb,
    input  logic [31:0] reference_lsb,
    input  logic        checked,
    input  logic [6:0]  word_errors,

    output logic        resync,
    output logic        clear_counts,
    output logic        cal,
    output logic [2:0]  ctle_code,
    output logic [95:0] trim,
    output logic [6:0]  outer,
    output logic [2:0]  step,
    output logic        done,
    output logic        timeout,
    output logic [2:0]  timeout_step,
    output logic [11:0] range_flags,
    output logic [11:0] end_flags
);

    // Steps
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] CAL = 3'd1;
    localparam logic [2:0] LOCK = 3'd2;
    localparam logic [2:0] ADAPT = 3'd3;
    localparam logic [2:0] VERIFY = 3'd4;
    localparam logic [2:0] DONE = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;

    // Commands
    localparam logic [2:0] TRAIN = 3'd1;
    localparam logic [2:0] WAKE = 3'd2;
    localparam logic [2:0] STOP = 3'd3;
    localparam logic [2:0] SET_TRIM = 3'd4;
    localparam logic [2:0] SET_CTLE = 3'd5;
    localparam logic [2:0] SET_OUTER = 3'd6;
    localparam logic [2:0] CLEAR = 3'd7;

    // Positions on the signed trim axis
    localparam logic [7:0] BOTTOM = 8'h80;
    localparam logic [7:0] TOP = 8'h7F;
    localparam logic [7:0] NOMINAL_LOWER = 8'hDC;
    localparam logic [7:0] NOMINAL_UPPER = 8'h24;
    localparam logic [6:0] NOMINAL_OUTER = 7'd36;

    localparam logic [4:0] LAST_BINARY = 5'd9;
    localparam logic [4:0] LAST_SEARCH = 5'd17;
    localparam logic [15:0] LAST_SETTLE = 16'(SETTLE_WORDS - 1);
    localparam logic [15:0] LAST_VOTE = 16'(SETTLE_WORDS + VOTE_WORDS - 1);
    localparam logic [15:0] DECIDE = 16'(SETTLE_WORDS + VOTE_WORDS);
    localparam int TALLY_BITS = $clog2(8 * VOTE_WORDS + 1);
    localparam logic [TALLY_BITS-1:0] MAJORITY = TALLY_BITS'(4 * VOTE_WORDS);
    localparam logic [15:0] LAST_DWELL = 16'(DWELL_WORDS - 1);
    localparam logic [15:0] FIRST_AVERAGE = 16'(DWELL_WORDS - AVERAGE_WORDS);
    localparam int AVERAGE_SHIFT = $clog2(AVERAGE_WORDS);
    localparam logic [15:0] LAST_VERIFY = 16'(VERIFY_WORDS - 1);

    function automatic logic [7:0] to_word(input logic [7:0] position);
        return {~position[7], position[7] ? ~position[6:0] : position[6:0]};
    endfunction

    function automatic logic [7:0] to_position(input logic [7:0] code);
        return {~code[7], code[7] ? code[6:0] : ~code[6:0]};
    endfunction

    function automatic logic [7:0] midpoint(input logic [7:0] low, input logic [7:0] high);
        return 8'(({low[7], low} + {high[7], high}) >> 1);
    endfunction

    function automatic logic [7:0] clamp(input logic signed [9:0] value);
        if (value > 10'sd127) return TOP;
        if (value < -10'sd128) return BOTTOM;
        return value[7:0];
    endfunction

    function automatic logic [7:0] offset_by(input logic [7:0] position, input logic [6:0] amount,
                                              input logic up);
        logic signed [9:0] base, change;
        base = $signed({{2{position[7]}}, position});
        change = $signed({3'b000, amount});
        return clamp(up ? base + change : base - change);
    endfunction

    function automatic logic [7:0] nudge(input logic [7:0] current, input logic [4:0] balance);
        logic signed [9:0] direction;

        // Raise the threshold while more samples of the level lie above it
        direction = balance[4] ? -10'sd1 : (balance != 5'd0) ? 10'sd1 : 10'sd0;
        return clamp($signed({{2{current[7]}}, current}) + direction);
    endfunction

    function automatic logic [15:0] extend(input logic [7:0] position);
        return {{8{position[7]}}, position};
    endfunction

    function automatic logic [7:0] average(input logic [15:0] total);
        return 8'((total + 16'(AVERAGE_WORDS / 2)) >> AVERAGE_SHIFT);
    endfunction

    function automatic logic [15:0] limit(input logic [2:0] current);
        case (current)
            CAL:     return 16'(CAL_TIMEOUT - 1);
            LOCK:    return 16'(LOCK_TIMEOUT - 1);
            ADAPT:   return 16'(ADAPT_TIMEOUT - 1);
            default: return 16'(VERIFY_TIMEOUT - 1);
        endcase
    endfunction

    logic [11:0][7:0] position;
    logic [11:0][7:0] low_bound;
    logic [11:0][7:0] high_bound;
    logic [11:0][TALLY_BITS-1:0] tally;
    logic [11:0]      vote_negative;
    logic [3:0][7:0]  upper_median;
    logic [3:0][7:0]  lower_median;
    logic [3:0][7:0]  centre_first;
    logic [3:0][7:0]  lower_found;

    logic [15:0] step_count;
    logic [15:0] phase_count;
    logic [4:0]  search;
    logic        cal_phase;
    logic        cal_finished;
    logic        adapt_phase;
    logic        closing;
    logic        waking;
    logic        weighed;

    logic [3:0][3:0]  msb_ones;
    logic [3:0][3:0]  lsb_ones;
    logic [11:0][3:0] ones;
    logic [11:0][3:0] observed;
    logic [11:0]      active;
    logic [11:0]      vote;
    logic [11:0][7:0] search_low;
    logic [11:0][7:0] search_high;
    logic [11:0][7:0] searched;
    logic [3:0][4:0]  upper_weight;
    logic [3:0][4:0]  lower_weight;
    logic [3:0][4:0]  upper_balance;
    logic [3:0][4:0]  lower_balance;
    logic [3:0][7:0]  upper_moved;
    logic [3:0][7:0]  lower_moved;
    logic [3:0][15:0] upper_sum;
    logic [3:0][15:0] lower_sum;
    logic [3:0][15:0] upper_total;
    logic [3:0][15:0] lower_total;

    // Count ones of each bank's eight symbols
    always_comb begin
        for (int b = 0; b < 4; b++) begin
            msb_ones[b] = 4'd0;
            lsb_ones[b] = 4'd0;
            for (int n = 0; n < 8; n++) begin
                msb_ones[b] = msb_ones[b] + {3'd0, word[2 * (4 * n + b)]};
                lsb_ones[b] = lsb_ones[b] + {3'd0, word[2 * (4 * n + b) + 1]};
            end
        end
    end

    // Watch centre slicers on msb and outer slicers on lsb
    always_comb begin
        for (int s = 0; s < 12; s++) begin
            ones[s] = (s % 3 == 1) ? msb_ones[s / 3] : lsb_ones[s / 3];
            active[s] = cal_phase ? (s % 3 != 0) : (s % 3 != 2);
            vote[s] = tally[s] > MAJORITY;
        end
    end

    // Narrow each search by its vote. A vote equal to the one at the negative
    // end means that the threshold is still below the input, so the crossing
    // lies higher. A stuck partner inverts both votes alike.
    always_comb begin
        for (int s = 0; s < 12; s++) begin
            search_low[s] = low_bound[s];
            search_high[s] = high_bound[s];
            if (vote[s] == vote_negative[s]) search_low[s] = position[s];
            else                             search_high[s] = position[s];
        end
    end

    // Choose the next code of each search. Eight steps of one code follow the
    // binary search, because the kick from the previous bank can turn a vote
    // while that bank's own search is still far from its crossing.
    for (genvar s = 0; s < 12; s++) begin : search_step
        assign searched[s] = (search == 5'd0)        ? TOP :
                             (search == 5'd1)        ? midpoint(BOTTOM, TOP) :
                             (search < LAST_BINARY)  ? midpoint(search_low[s], search_high[s]) :
                             (search == LAST_BINARY) ? search_high[s] :
                             offset_by(position[s], 7'd1, vote[s] == vote_negative[s]);
    end

    // Weigh samples of the tracked level against each outer threshold
    always_comb begin
        for (int b = 0; b < 4; b++) begin
            upper_weight[b] = 5'd0;
            lower_weight[b] = 5'd0;
            for (int n = 0; n < 8; n++) begin
                if (reference_lsb[4 * n + b] == adapt_phase) begin
                    // Upper slicer on +3 or +1, where the lower one reads 1, so t2 = not lsb
                    if (reference_msb[4 * n + b])
                        upper_weight[b] = word[2 * (4 * n + b) + 1] ? upper_weight[b] - 5'd1
                                                                    : upper_weight[b] + 5'd1;
                    // Lower slicer on -3 or -1, where the upper one reads 0, so t0 = lsb
                    else
                        lower_weight[b] = word[2 * (4 * n + b) + 1] ? lower_weight[b] + 5'd1
                                                                    : lower_weight[b] - 5'd1;
                end
            end
        end
    end

    // Register the counts of each word before the steps use them, so that
    // counting and stepping each get a whole word clock. The word that
    // arrives while a dwell closes is left out, because it was weighed
    // against the phase that is ending.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            observed      <= '0;
            upper_balance <= '0;
            lower_balance <= '0;
            weighed       <= 1'b0;
        end else begin
            observed      <= ones;
            upper_balance <= upper_weight;
            lower_balance <= lower_weight;
            weighed       <= checked && !closing;
        end
    end

    // Step each outer threshold by the sign of its balance
    for (genvar b = 0; b < 4; b++) begin : outer_step
        assign upper_moved[b] = nudge(position[3 * b + 2], upper_balance[b]);
        assign lower_moved[b] = nudge(position[3 * b], lower_balance[b]);
        assign upper_total[b] = upper_sum[b] + extend(upper_moved[b]);
        assign lower_total[b] = lower_sum[b] + extend(lower_moved[b]);
    end

    // Sequence the steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            done          <= 1'b0;
            timeout       <= 1'b0;
            timeout_step  <= IDLE;
            range_flags   <= 12'd0;
            end_flags     <= 12'd0;
            resync        <= 1'b0;
            clear_counts  <= 1'b0;
            ctle_code     <= 3'd0;
            outer         <= NOMINAL_OUTER;
            step_count    <= 16'd0;
            phase_count   <= 16'd0;
            search        <= 5'd0;
            cal_phase     <= 1'b0;
            cal_finished  <= 1'b0;
            adapt_phase   <= 1'b0;
            closing       <= 1'b0;
            waking        <= 1'b0;
            vote_negative <= 12'd0;
            tally         <= '0;
            low_bound     <= '0;
            high_bound    <= '0;
            upper_median  <= '0;
            lower_median  <= '0;
            centre_first  <= '0;
            lower_found   <= '0;
            upper_sum     <= '0;
            lower_sum     <= '0;
            for (int s = 0; s < 12; s++)
                position[s] <= (s % 3 == 0) ? NOMINAL_LOWER : (s % 3 == 2) ? NOMINAL_UPPER : 8'd0;
        end else begin
            resync       <= 1'b0;
            clear_counts <= 1'b0;

            // Time out any running step
            if (step == CAL || step == LOCK || step == ADAPT || step == VERIFY) begin
                if (step_count == limit(step)) begin
                    step         <= FAILED;
                    timeout      <= 1'b1;
                    timeout_step <= step;
                end
                step_count <= step_count + 16'd1;
            end

            case (step)
                CAL: if (!cal_finished) begin
                    phase_count <= phase_count + 16'd1;
                    if (phase_count > LAST_SETTLE && phase_count <= LAST_VOTE) begin
                        for (int s = 0; s < 12; s++)
                            if (active[s]) tally[s] <= tally[s] + TALLY_BITS'(observed[s]);
                    end

                    // Decide a word after the last vote, from the whole tally
                    if (phase_count == DECIDE) begin
                        phase_count <= 16'd0;
                        tally       <= '0;
                        search      <= search + 5'd1;
                        for (int s = 0; s < 12; s++) begin
                            if (active[s]) begin
                                position[s] <= searched[s];
                                if (search == 5'd0) vote_negative[s] <= vote[s];
                                if (search == 5'd1 && vote[s] == vote_negative[s]) range_flags[s] <= 1'b1;
                                if (search == 5'd1) begin
                                    low_bound[s]  <= BOTTOM;
                                    high_bound[s] <= TOP;
                                end else begin
                                    low_bound[s]  <= search_low[s];
                                    high_bound[s] <= search_high[s];
                                end
                            end
                        end

                        // Park the lower slicers for the upper search, then
                        // start the outer slicers a nominal threshold out. The
                        // centre slicers search in both halves and take the
                        // midpoint, because the parked slicers bias the kick
                        // on the next bank by a third of its full value, with
                        // opposite signs in the two halves.
                        if (search == LAST_SEARCH) begin
                            search <= 5'd0;
                            if (!cal_phase) begin
                                cal_phase <= 1'b1;
                                for (int b = 0; b < 4; b++) begin
                                    lower_found[b]      <= searched[3 * b];
                                    centre_first[b]     <= searched[3 * b + 1];
                                    position[3 * b]     <= BOTTOM;
                                    position[3 * b + 1] <= BOTTOM;
                                    position[3 * b + 2] <= BOTTOM;
                                end
                            end else begin
                                cal_finished <= 1'b1;
                                for (int b = 0; b < 4; b++) begin
                                    position[3 * b]     <= offset_by(lower_found[b], outer, 1'b0);
                                    position[3 * b + 1] <= midpoint(centre_first[b], searched[3 * b + 1]);
                                    position[3 * b + 2] <= offset_by(searched[3 * b + 2], outer, 1'b1);
                                end
                            end
                        end
                    end
                end else if (range_flags == 12'd0) begin
                    step       <= LOCK;
                    step_count <= 16'd0;
                    resync     <= 1'b1;
                end

                // Ignore the first words, which may still show the old lock
                LOCK: if (checked && step_count > 16'd3) begin
                    step        <= waking ? VERIFY : ADAPT;
                    step_count  <= 16'd0;
                    phase_count <= 16'd0;
                    adapt_phase <= 1'b0;
                    closing     <= 1'b0;
                    upper_sum   <= '0;
                    lower_sum   <= '0;
                end

                // Hold the outer medians, then set each slicer midway. This
                // takes a cycle of its own after each dwell, so that the
                // averages start from registered sums.
                ADAPT: if (closing) begin
                    closing     <= 1'b0;
                    phase_count <= 16'd0;
                    upper_sum   <= '0;
                    lower_sum   <= '0;
                    if (!adapt_phase) begin
                        adapt_phase <= 1'b1;
                        for (int b = 0; b < 4; b++) begin
                            upper_median[b] <= average(upper_sum[b]);
                            lower_median[b] <= average(lower_sum[b]);
                        end
                    end else begin
                        step       <= VERIFY;
                        step_count <= 16'd0;
                        for (int b = 0; b < 4; b++) begin
                            position[3 * b]     <= midpoint(lower_median[b], average(lower_sum[b]));
                            position[3 * b + 2] <= midpoint(upper_median[b], average(upper_sum[b]));
                        end
                    end
                end else if (weighed) begin
                    phase_count <= phase_count + 16'd1;
                    for (int b = 0; b < 4; b++) begin
                        position[3 * b]     <= lower_moved[b];
                        position[3 * b + 2] <= upper_moved[b];
                        if (lower_moved[b] == BOTTOM || lower_moved[b] == TOP) end_flags[3 * b] <= 1'b1;
                        if (upper_moved[b] == BOTTOM || upper_moved[b] == TOP) end_flags[3 * b + 2] <= 1'b1;
                    end

                    // Average the dithering codes over the end of each dwell
                    if (phase_count >= FIRST_AVERAGE) begin
                        upper_sum <= upper_total;
                        lower_sum <= lower_total;
                    end
                    if (phase_count == LAST_DWELL) closing <= 1'b1;
                end

                VERIFY: begin
                    if (checked && word_errors == 7'd0) phase_count <= phase_count + 16'd1;
                    else                                phase_count <= 16'd0;
                    if (checked && word_errors == 7'd0 && phase_count == LAST_VERIFY
                            && range_flags == 12'd0) begin
                        step         <= DONE;
                        done         <= 1'b1;
                        clear_counts <= 1'b1;
                    end
                end

                default: ;
            endcase

            // Apply a host command last, so it wins over the sequence
            if (command_valid) begin
                case (command_kind)
                    TRAIN: begin
                        step          <= CAL;
                        step_count    <= 16'd0;
                        phase_count   <= 16'd0;
                        search        <= 5'd0;
                        cal_phase     <= 1'b0;
                        cal_finished  <= 1'b0;
                        waking        <= 1'b0;
                        tally         <= '0;
                        done          <= 1'b0;
                        timeout       <= 1'b0;
                        timeout_step  <= IDLE;
                        range_flags   <= 12'd0;
                        end_flags     <= 12'd0;
                        for (int s = 0; s < 12; s++)
                            position[s] <= (s % 3 == 2) ? TOP : BOTTOM;
                    end
                    WAKE: begin
                        step         <= LOCK;
                        step_count   <= 16'd0;
                        phase_count  <= 16'd0;
                        waking       <= 1'b1;
                        resync       <= 1'b1;
                        done         <= 1'b0;
                        timeout      <= 1'b0;
                        timeout_step <= IDLE;
                    end
                    STOP: begin
                        step <= IDLE;
                        done <= 1'b0;
                    end
                    SET_TRIM:  if (command_index < 4'd12) position[command_index] <= to_position(command_value);
                    SET_CTLE:  ctle_code <= command_value[2:0];
                    SET_OUTER: outer <= command_value[6:0];
                    CLEAR:     clear_counts <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

    // Drive the slice
    assign cal = (step == CAL);
    for (genvar s = 0; s < 12; s++) begin : trim_word
        assign trim[8 * s +: 8] = to_word(position[s]);
    end

endmodule
