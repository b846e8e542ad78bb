// Training sequencer

module rx_train #(
    parameter int SETTLE_WORDS = 16,
    parameter int VOTE_WORDS = 8,
    parameter int DWELL_TURNS = 128,
    parameter int AVERAGE_TURNS = 64,
    parameter int VERIFY_WORDS = 256,
    parameter int EYE_WORDS = 48,
    parameter int CAL_TIMEOUT = 8192,
    parameter int EYE_TIMEOUT = 18000,
    parameter int LOCK_TIMEOUT = 2048,
    parameter int ADAPT_TIMEOUT = 8192,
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
    input  logic        msb_clean,
    input  logic        phase_arrived,

    output logic        resync,
    output logic        clear_counts,
    output logic        cal,
    output logic [2:0]  ctle_code,
    output logic [5:0]  phase_target,
    output logic [95:0] trim,
    output logic [95:0] retained,
    output logic [6:0]  outer,
    output logic [2:0]  step,
    output logic        done,
    output logic        timeout,
    output logic [2:0]  timeout_step,
    output logic [11:0] range_flags,
    output logic [11:0] end_flags,
    output logic [2:0]  eye_code,
    output logic [39:0] eye_runs,
    output logic        eye_timeout
);

    // Steps
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] CAL = 3'd1;
    localparam logic [2:0] LOCK = 3'd2;
    localparam logic [2:0] ADAPT = 3'd3;
    localparam logic [2:0] VERIFY = 3'd4;
    localparam logic [2:0] DONE = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;
    localparam logic [2:0] EYE = 3'd7;

    // Commands
    localparam logic [2:0] SET_PHASE = 3'd0;
    localparam logic [2:0] TRAIN = 3'd1;
    localparam logic [2:0] WAKE = 3'd2;
    localparam logic [2:0] STOP = 3'd3;
    localparam logic [2:0] SET_TRIM = 3'd4;
    localparam logic [2:0] SET_CTLE = 3'd5;
    localparam logic [2:0] SET_OUTER = 3'd6;
    localparam logic [2:0] CLEAR = 3'd7;

    // Positions on the signed trim axis
    localparam logic [7:0] BOTTOM = 8'h80;
    localparam logic [7:0] MIDDLE = 8'hFF;
    localparam logic [7:0] TOP = 8'h7F;
    localparam logic [7:0] NOMINAL_LOWER = 8'hDC;
    localparam logic [7:0] NOMINAL_UPPER = 8'h24;
    localparam logic [6:0] NOMINAL_OUTER = 7'd36;

    function automatic int larger(input int first, input int second);
        return (first > second) ? first : second;
    endfunction

    // Size the step count for the longest time-out, and the word count for the
    // last value of each count that a step reads (a dwell of adaptation, verify,
    // the vote, a measurement and the scan of the mask). The word count can wrap
    // only where no step reads it: on the word that closes a dwell, and in a
    // verify with a range flag set, where done never comes.
    localparam int STEP_BITS = $clog2(larger(larger(larger(CAL_TIMEOUT, EYE_TIMEOUT), larger(LOCK_TIMEOUT,
                                      ADAPT_TIMEOUT)), VERIFY_TIMEOUT) + 1);
    localparam int PHASE_BITS = $clog2(larger(larger(8 * DWELL_TURNS, VERIFY_WORDS),
                                              larger(SETTLE_WORDS + VOTE_WORDS + 1, larger(5 + EYE_WORDS, 33))));

    localparam logic [4:0] LAST_BINARY = 5'd9;
    localparam logic [4:0] LAST_SEARCH = 5'd17;
    localparam logic [PHASE_BITS-1:0] LAST_SETTLE = PHASE_BITS'(SETTLE_WORDS - 1);
    localparam logic [PHASE_BITS-1:0] DECIDE = PHASE_BITS'(SETTLE_WORDS + VOTE_WORDS);
    localparam int TALLY_BITS = $clog2(8 * VOTE_WORDS + 1);
    localparam logic [PHASE_BITS-1:0] LAST_VERIFY = PHASE_BITS'(VERIFY_WORDS - 1);

    // The checker drops lock on the word after a resync and seeds itself from
    // the next, so the first four words after a resync are not counted
    localparam logic [PHASE_BITS-1:0] FIRST_COUNTED = PHASE_BITS'(5);
    localparam logic [PHASE_BITS-1:0] LAST_COUNTED = PHASE_BITS'(5 + EYE_WORDS - 1);
    localparam logic [PHASE_BITS-1:0] SCAN_WORDS = PHASE_BITS'(32);
    localparam logic [4:0]  WHOLE_UI = 5'd16;
    localparam logic [4:0]  NARROWEST_EYE = 5'd4;
    localparam logic [4:0]  DEEPEST = 5'd31;

    // Adaptation steps the eight outer slicers in turn, one a word. It rests for
    // a word after each round, because eight words are two symbols more than two
    // PRBS7 periods, and a slicer's turns would then meet only part of the pattern.
    localparam logic [PHASE_BITS-1:0] LAST_DWELL = PHASE_BITS'(8 * DWELL_TURNS - 1);
    localparam logic [PHASE_BITS-1:0] FIRST_AVERAGE = PHASE_BITS'(8 * (DWELL_TURNS - AVERAGE_TURNS));
    localparam int SUMMED = 2 * AVERAGE_TURNS;
    localparam int SUM_BITS = 8 + $clog2(SUMMED);
    localparam int HIGH_BITS = larger(SUM_BITS - 8, TALLY_BITS);
    localparam int HELD_BITS = 8 + HIGH_BITS;
    localparam logic [HIGH_BITS-1:0] MAJORITY = HIGH_BITS'(4 * VOTE_WORDS);

    // Start each sum at half its divisor, so that its top byte is the rounded average
    localparam logic [SUM_BITS-1:0] SUM_START = SUM_BITS'(SUMMED / 2);

    function automatic logic [7:0] to_word(input logic [7:0] position);
        return {~position[7], position[7] ? ~position[6:0] : position[6:0]};
    endfunction

    function automatic logic [7:0] to_position(input logic [7:0] code);
        return {~code[7], code[7] ? code[6:0] : ~code[6:0]};
    endfunction

    function automatic logic [7:0] clamp(input logic signed [9:0] value);
        if (value > 10'sd127) return TOP;
        if (value < -10'sd128) return BOTTOM;
        return value[7:0];
    endfunction

    function automatic logic signed [9:0] extend(input logic [7:0] value);
        return $signed({{2{value[7]}}, value});
    endfunction

    function automatic logic [3:0] count(input logic [7:0] bits);
        logic [3:0] total;
        total = 4'd0;
        for (int n = 0; n < 8; n++) total = total + {3'd0, bits[n]};
        return total;
    endfunction

    function automatic logic [STEP_BITS-1:0] limit(input logic [2:0] current);
        case (current)
            CAL:     return STEP_BITS'(CAL_TIMEOUT - 1);
            EYE:     return STEP_BITS'(EYE_TIMEOUT - 1);
            LOCK:    return STEP_BITS'(LOCK_TIMEOUT - 1);
            ADAPT:   return STEP_BITS'(ADAPT_TIMEOUT - 1);
            default: return STEP_BITS'(VERIFY_TIMEOUT - 1);
        endcase
    endfunction

    // Trim words as driven, and the state that each slicer keeps between its
    // turns. A bank searches one slicer on msb (the centre, side 0) and one on
    // lsb (an outer slicer, side 1), in slot 2 * bank + side. Each bank also
    // holds two words: the lower and the first centre code in calibration, and
    // the code sums of its lower and upper slicer in adaptation. Calibration
    // keeps the tally of each slot in the high part of a held word, above the
    // code, because only the sums use that part.
    logic [11:0][7:0]          code;
    logic [7:0]                vote_negative;
    logic [7:0][7:0]           held_low;
    logic [7:0][HIGH_BITS-1:0] held_high;

    logic [STEP_BITS-1:0]  step_count;
    logic [PHASE_BITS-1:0] phase_count;
    logic [4:0]  search;
    logic        cal_phase;
    logic        cal_finished;
    logic        adapt_phase;
    logic        closing;
    logic        finishing;
    logic        resting;
    logic        waking;
    logic        searching;
    logic [3:0]  probe;

    // Turn of the shared path: a bank, and a pick among its slicers
    logic [1:0] bank;
    logic [1:0] pick;
    logic [1:0] level;
    logic       last_pick;
    logic       last_turn;

    // Eye search: passes by weight for the code under test, and its runs
    logic [15:0] mask;
    logic        passing;
    logic        scanning;
    logic        centring;
    logic        retrying;
    logic        counting;
    logic        measured;
    logic        scanned;
    logic [4:0]  run;
    logic [4:0]  stretched;
    logic [4:0]  longest;
    logic [3:0]  longest_end;
    logic [4:0]  best_run;
    logic [7:0][3:0] centres;
    logic [3:0]  centre_offset;
    logic [5:0]  centre_setting;

    // Depth of the probe at the centre of each code tied for the longest run
    logic        ranked;
    logic        ranking;
    logic        entering;
    logic        rival;
    logic [2:0]  next_tied;
    logic [4:0]  depth;
    logic [4:0]  probed;
    logic        clean;

    // Slicer on the shared path this word
    logic [1:0]           chosen_bank;
    logic [1:0]           chosen_level;
    logic [3:0]           chosen;
    logic [2:0]           chosen_slot;
    logic [2:0]           held_index;
    logic [HELD_BITS-1:0] chosen_held;
    logic [7:0]           current;
    logic                 vote;
    logic                 higher;

    // Shared adder and the words that it writes
    logic [7:0]        operand;
    logic signed [9:0] change;
    logic signed [9:0] total;
    logic              halve;
    logic [6:0]        stride;
    logic [7:0]        result;
    logic [7:0]        searched;
    logic [7:0]        written;
    logic              deciding;
    logic              stepping;
    logic              averaging;
    logic              parking;
    logic              training;
    logic              setting;

    // Word counts and the weighing of one outer slicer, a word ahead of its step
    logic [7:0]       symbols;
    logic [7:0][3:0]  ones;
    logic [31:0]      bank_lsb;
    logic [31:0]      bank_tracked;
    logic [7:0]       sample;
    logic [7:0]       tracked;
    logic             weighing;
    logic             weighed;
    logic             weighed_up;
    logic             weighed_down;

    // Count ones of each bank's eight symbols, msb for the centre and lsb for the outer slicer
    always_comb begin
        for (int slot = 0; slot < 8; slot++) begin
            for (int n = 0; n < 8; n++) symbols[n] = word[2 * (4 * n + slot / 2) + slot % 2];
            ones[slot] = count(symbols);
        end
    end

    // Visit both searched slicers of each bank in a calibration half, all three
    // when calibration closes, and the outer pair in adaptation
    always_comb begin
        if (step == ADAPT)  level = {pick[0], 1'b0};
        else if (finishing) level = pick;
        else if (cal_phase) level = pick + 2'd1;
        else                level = pick;
        last_pick = (step == CAL && finishing) ? (pick == 2'd2) : (pick == 2'd1);
        last_turn = last_pick && bank == 2'd3;
    end

    // Pick the slicer of this word. An adaptation step acts on the slicer
    // weighed a word earlier, which is the turn before this one, because a
    // weighed word always moves the turn on by one.
    always_comb begin
        if (step == ADAPT && !finishing) begin
            chosen_bank  = pick[0] ? bank : bank - 2'd1;
            chosen_level = {~pick[0], 1'b0};
        end else begin
            chosen_bank  = bank;
            chosen_level = level;
        end
        chosen      = {chosen_bank, 1'b0} + {2'b00, chosen_bank} + {2'b00, chosen_level};
        chosen_slot = {chosen_bank, chosen_level != 2'd1};
        held_index  = {chosen_bank, chosen_level != 2'd0};
        chosen_held = {held_high[held_index], held_low[held_index]};
        current     = to_position(code[chosen]);
        vote        = held_high[chosen_slot] > MAJORITY;
        higher      = vote == vote_negative[chosen_slot];
    end

    // Choose the step of the shared adder. A vote equal to the one at the
    // negative end means that the threshold is still below the input, so the
    // crossing lies higher. The binary search halves its stride from 64 and
    // ends on the upper code of its last interval. This visits the same codes as
    // bisecting the bounds of the interval, so no bounds are kept. Eight steps
    // of one code follow, because the kick from the previous bank can turn a
    // vote while that bank's own search is still far from its crossing.
    always_comb begin
        operand = current;
        change  = 10'sd0;
        halve   = 1'b0;
        stride  = 7'd64 >> (search - 5'd2);
        if (step == ADAPT) begin
            // Raise the threshold while more samples of the level lie above it
            change = weighed_up ? 10'sd1 : weighed_down ? -10'sd1 : 10'sd0;
        end else if (finishing) begin
            // Set the outer slicers a nominal threshold out, and the centre midway
            case (chosen_level)
                2'd0: begin
                    operand = chosen_held[7:0];
                    change  = -$signed({3'b000, outer});
                end
                2'd1: begin
                    change = extend(chosen_held[7:0]);
                    halve  = 1'b1;
                end
                default: change = $signed({3'b000, outer});
            endcase
        end else if (search < LAST_BINARY) begin
            change = higher ? $signed({3'b000, stride}) : -$signed({3'b000, stride});
        end else if (search == LAST_BINARY) begin
            change = higher ? 10'sd1 : 10'sd0;
        end else begin
            change = higher ? 10'sd1 : -10'sd1;
        end
        total  = extend(operand) + change;
        result = halve ? total[8:1] : clamp(total);
    end

    // Write one trim word a word: a calibration decision, an adaptation step,
    // or an average of both levels, which is the midpoint of their medians
    always_comb begin
        deciding  = step == CAL && !cal_finished && phase_count == DECIDE;
        stepping  = step == ADAPT && !finishing && !closing && weighed;
        averaging = step == ADAPT && finishing;
        searched  = (search == 5'd0) ? TOP : (search == 5'd1) ? MIDDLE : result;
        if (averaging)                   written = to_word(chosen_held[SUM_BITS-1 -: 8]);
        else if (deciding && !finishing) written = to_word(searched);
        else                             written = to_word(result);

        // Park every slicer at the bottom after the lower search
        parking  = deciding && !finishing && !cal_phase && search == LAST_SEARCH && last_turn;
        training = command_valid && command_kind == TRAIN;
        setting  = command_valid && command_kind == SET_TRIM;
    end

    // Hold the trim words. A host command wins over the sequence.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < 12; s++)
                code[s] <= to_word((s % 3 == 0) ? NOMINAL_LOWER : (s % 3 == 2) ? NOMINAL_UPPER : 8'd0);
        end else begin
            for (int s = 0; s < 12; s++) begin
                if (setting && command_index == 4'(s))
                    code[s] <= command_value;
                else if (training)
                    code[s] <= to_word((s % 3 == 2) ? TOP : BOTTOM);
                else if (parking)
                    code[s] <= to_word(BOTTOM);
                else if ((deciding || stepping || averaging) && chosen == 4'(s))
                    code[s] <= written;
            end
        end
    end

    // Sum the dithering codes of each outer slicer over the end of both dwells,
    // and keep the codes of the lower search and the first centre search.
    // Calibration and the lock step write every word before it is read, so the
    // words have no reset.
    always_ff @(posedge clk) begin
        for (int slot = 0; slot < 8; slot++) begin
            if (step == LOCK) begin
                {held_high[slot], held_low[slot]} <= HELD_BITS'(SUM_START);
            end else if (step == ADAPT) begin
                if (stepping && phase_count >= FIRST_AVERAGE && held_index == 3'(slot))
                    {held_high[slot], held_low[slot]} <= chosen_held + {{HIGH_BITS{result[7]}}, result};
            end else if (step == CAL) begin
                if (deciding && !finishing && !cal_phase && search == LAST_SEARCH && held_index == 3'(slot))
                    held_low[slot] <= searched;

                // Tally the votes of every slot after each settle. Each settle
                // clears the tallies, so they need no reset.
                if (phase_count <= LAST_SETTLE)
                    held_high[slot] <= '0;
                else if (!cal_finished && phase_count != DECIDE)
                    held_high[slot] <= held_high[slot] + HIGH_BITS'(ones[slot]);
            end
        end
    end

    // Keep the vote at the negative end. Each search starts there, so the
    // votes need no reset.
    always_ff @(posedge clk) begin
        if (deciding && !finishing && search == 5'd0) vote_negative[chosen_slot] <= vote;
    end

    // Gather the lsb and the tracked-level samples of each bank
    always_comb begin
        for (int b = 0; b < 4; b++) begin
            for (int n = 0; n < 8; n++) begin
                bank_lsb[8 * b + n]     = word[2 * (4 * n + b) + 1];
                bank_tracked[8 * b + n] = reference_lsb[4 * n + b] == adapt_phase
                                          && reference_msb[4 * n + b] == level[1];
            end
        end
        sample  = bank_lsb[8 * bank +: 8];
        tracked = bank_tracked[8 * bank +: 8];
    end

    // Leave out the word that arrives while a dwell closes, because it was
    // weighed against the level that is ending
    assign weighing = step == ADAPT && checked && !closing && !finishing && !resting;

    // Weigh the tracked level against one outer threshold. The upper slicer
    // reads not lsb on +3 and +1, the lower one lsb on -3 and -1, so a sample
    // lies above either threshold when lsb differs from the upper flag.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) weighed <= 1'b0;
        else        weighed <= weighing;
    end

    // Keep the balance for the step, which reads it only after a weighed word
    always_ff @(posedge clk) begin
        weighed_up    <= count(tracked & (sample ^ {8{level[1]}})) > count(tracked & ~(sample ^ {8{level[1]}}));
        weighed_down  <= count(tracked & ~(sample ^ {8{level[1]}})) > count(tracked & (sample ^ {8{level[1]}}));
    end

    // Time a measurement from the resync, and step through the mask twice
    // round, so that a run across weight 15 and weight 0 is counted whole
    always_comb begin
        counting  = step == EYE && !scanning && !centring && phase_count >= FIRST_COUNTED;
        retrying  = step == EYE && centring && best_run < NARROWEST_EYE && probe != 4'd0;
        measured  = step == EYE && !scanning && !centring && phase_count == LAST_COUNTED;
        scanned   = step == EYE && scanning && phase_count == SCAN_WORDS;
        if (!mask[phase_count[3:0]]) stretched = 5'd0;
        else if (run == WHOLE_UI)    stretched = run;
        else                         stretched = run + 5'd1;

        // Find the next tied code above the record, or above the code under test
        ranking = step == EYE && ranked && !centring;
        rival   = 1'b0;
        next_tied = 3'd0;
        for (int c = 7; c >= 0; c--) begin
            if (eye_runs[5 * c +: 5] == best_run && 3'(c) > (ranking ? ctle_code : eye_code)) begin
                rival     = 1'b1;
                next_tied = 3'(c);
            end
        end
        entering = step == EYE && centring && !ranked && best_run >= NARROWEST_EYE && probe != 4'd0
                   && phase_count == '0 && rival;
        clean    = passing && msb_clean;

        // Find the next setting forward with the weight of the centre to visit
        centre_offset  = centres[(ranking && measured) ? next_tied : eye_code] - phase_target[3:0];
        centre_setting = phase_target + {2'b00, centre_offset};
    end

    // Keep the longest run of each code and its centre, and the widest eye so
    // far. A later code must be strictly wider, so a tie keeps the lower code
    // until the ranking finds another code deeper at its centre.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mask        <= '0;
            passing     <= 1'b0;
            run         <= '0;
            longest     <= '0;
            longest_end <= '0;
            best_run    <= '0;
            centres     <= '0;
            eye_code    <= '0;
            eye_runs    <= '0;
        end else if (training || retrying) begin
            run         <= '0;
            longest     <= '0;
            best_run    <= '0;
            eye_code    <= '0;
            eye_runs    <= '0;
        end else begin
            // Fail a weight on any word with an msb error
            if (phase_count == '0)          passing <= 1'b1;
            else if (counting && !msb_clean) passing <= 1'b0;
            if (measured) mask[phase_target[3:0]] <= passing && msb_clean;

            // Scan the mask
            if (scanning && !scanned) begin
                run <= stretched;
                if (stretched > longest) begin
                    longest     <= stretched;
                    longest_end <= phase_count[3:0];
                end
            end

            // Close the code
            if (scanned) begin
                eye_runs[5 * ctle_code +: 5] <= longest;
                centres[ctle_code] <= longest_end - longest[4:1];
                if (longest > best_run) begin
                    best_run <= longest;
                    eye_code <= ctle_code;
                end
                run     <= '0;
                longest <= '0;
            end

            // Hand the record to a tied code that passes deeper. Each climb
            // starts one word below the record, so every pass is deeper.
            if (ranking && measured && clean) eye_code <= ctle_code;
        end
    end

    // Sequence the steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            timeout_step  <= IDLE;
            range_flags   <= 12'd0;
            end_flags     <= 12'd0;
            resync        <= 1'b0;
            clear_counts  <= 1'b0;
            ctle_code     <= 3'd0;
            phase_target  <= 6'd0;
            eye_timeout   <= 1'b0;
            scanning      <= 1'b0;
            centring      <= 1'b0;
            ranked        <= 1'b0;
            depth         <= '0;
            outer         <= NOMINAL_OUTER;
            step_count    <= '0;
            phase_count   <= '0;
            search        <= 5'd0;
            cal_phase     <= 1'b0;
            cal_finished  <= 1'b0;
            adapt_phase   <= 1'b0;
            closing       <= 1'b0;
            finishing     <= 1'b0;
            resting       <= 1'b0;
            waking        <= 1'b0;
            searching     <= 1'b1;
            probe         <= 4'd0;
            bank          <= 2'd0;
            pick          <= 2'd0;
        end else begin
            resync       <= 1'b0;
            clear_counts <= 1'b0;

            // Time out any running step
            if (step != IDLE && step != DONE && step != FAILED) begin
                if (step_count == limit(step)) begin
                    step         <= FAILED;
                    timeout_step <= step;
                    if (step == EYE) eye_timeout <= 1'b1;
                end
                step_count <= step_count + 1'b1;
            end

            // Move to the next slicer of the turn
            if (deciding || averaging || weighing) begin
                pick <= last_pick ? 2'd0 : pick + 2'd1;
                if (last_pick) bank <= bank + 2'd1;
            end

            case (step)
                CAL: if (!cal_finished) begin
                    if (!deciding) begin
                        phase_count <= phase_count + 1'b1;

                    // Decide one slicer a word from its whole tally
                    end else begin
                        if (!finishing) begin
                            if (search == 5'd1 && higher) range_flags[chosen] <= 1'b1;
                        end

                        // Park the lower slicers for the upper search, then
                        // start the outer slicers a nominal threshold out. The
                        // centre slicers search in both halves and take the
                        // midpoint, because the parked slicers bias the kick
                        // on the next bank by a third of its full value, with
                        // opposite signs in the two halves.
                        if (last_turn) begin
                            if (finishing) begin
                                finishing    <= 1'b0;
                                cal_finished <= 1'b1;
                            end else if (search == LAST_SEARCH && cal_phase) begin
                                finishing <= 1'b1;
                            end else begin
                                phase_count <= '0;
                                search      <= search + 5'd1;
                                if (search == LAST_SEARCH) begin
                                    search    <= 5'd0;
                                    cal_phase <= 1'b1;
                                end
                            end
                        end
                    end
                end else if (range_flags == 12'd0 && searching) begin
                    step        <= EYE;
                    step_count  <= '0;
                    phase_count <= '0;
                    search      <= 5'd0;
                    ctle_code   <= 3'd0;

                // Lock at the host's code and setting when the search is off
                end else if (range_flags == 12'd0) begin
                    step       <= LOCK;
                    step_count <= '0;
                    resync     <= 1'b1;
                end

                // Move to the widest eye. When no code has one wide enough
                // under the probe, search once more without it, and then stay
                // until the time-out.
                EYE: if (centring) begin
                    if (entering) begin
                        ranked       <= 1'b1;
                        centring     <= 1'b0;
                        ctle_code    <= eye_code;
                        phase_target <= centre_setting;
                        depth        <= {1'b0, probe} + 5'd1;
                    end else if (best_run >= NARROWEST_EYE) begin
                        if (phase_count == '0) begin
                            ctle_code    <= eye_code;
                            phase_target <= centre_setting;
                            phase_count  <= PHASE_BITS'(1);
                        end else if (phase_arrived) begin
                            step       <= LOCK;
                            step_count <= '0;
                            resync     <= 1'b1;
                        end
                    end else if (probe != 4'd0) begin
                        probe       <= 4'd0;
                        centring    <= 1'b0;
                        ctle_code   <= 3'd0;
                        phase_count <= '0;
                        search      <= 5'd0;
                    end

                // Climb the probe at each tied code's centre, lowest code first,
                // one word a pass. The depth carries over to the next code,
                // which must pass there to beat the record. The search without
                // the probe is not ranked, because its two passes already take
                // most of the step's time-out.
                end else if (ranking) begin
                    if (phase_count == '0) begin
                        if (phase_arrived) begin
                            resync      <= 1'b1;
                            phase_count <= PHASE_BITS'(1);
                        end
                    end else begin
                        phase_count <= phase_count + 1'b1;
                        if (measured) begin
                            phase_count <= '0;
                            if (clean && depth != DEEPEST) begin
                                depth <= depth + 5'd1;
                            end else if (!clean && rival) begin
                                ctle_code    <= next_tied;
                                phase_target <= centre_setting;
                            end else begin
                                centring <= 1'b1;
                            end
                        end
                    end

                // Step to the next weight, and to the next code after its scan
                end else if (scanning) begin
                    phase_count <= phase_count + 1'b1;
                    if (scanned) begin
                        phase_count <= '0;
                        scanning    <= 1'b0;
                        if (ctle_code == 3'd7) begin
                            centring <= 1'b1;
                        end else begin
                            ctle_code    <= ctle_code + 3'd1;
                            phase_target <= phase_target + 6'd1;
                        end
                    end

                // Reseed the checker once the setting has settled
                end else if (phase_count == '0) begin
                    if (phase_arrived) begin
                        resync      <= 1'b1;
                        phase_count <= PHASE_BITS'(1);
                    end
                end else begin
                    phase_count <= phase_count + 1'b1;
                    if (measured) begin
                        phase_count <= '0;
                        search      <= search + 5'd1;
                        if (search == 5'd15) begin
                            search   <= 5'd0;
                            scanning <= 1'b1;
                        end else begin
                            phase_target <= phase_target + 6'd1;
                        end
                    end
                end

                // Ignore the first words, which may still show the old lock
                LOCK: if (checked && step_count > STEP_BITS'(3) && phase_arrived) begin
                    step        <= waking ? VERIFY : ADAPT;
                    step_count  <= '0;
                    phase_count <= '0;
                    adapt_phase <= 1'b0;
                    closing     <= 1'b0;
                    finishing   <= 1'b0;
                    resting     <= 1'b0;
                    bank        <= 2'd0;
                    pick        <= 2'd0;
                end

                // Set the outer slicers to their averages, one a word
                ADAPT: if (finishing) begin
                    if (last_turn) begin
                        finishing  <= 1'b0;
                        step       <= VERIFY;
                        step_count <= '0;
                    end

                // Start the next level from the first slicer. This takes a
                // cycle of its own after each dwell.
                end else if (closing) begin
                    closing     <= 1'b0;
                    resting     <= 1'b0;
                    phase_count <= '0;
                    bank        <= 2'd0;
                    pick        <= 2'd0;
                    if (!adapt_phase) adapt_phase <= 1'b1;
                    else              finishing   <= 1'b1;

                // Step one outer threshold by the sign of its balance
                end else begin
                    if (checked && resting) resting <= 1'b0;
                    if (weighing && last_turn) resting <= 1'b1;
                    if (weighed) begin
                        phase_count <= phase_count + 1'b1;
                        if (result == BOTTOM || result == TOP) end_flags[chosen] <= 1'b1;
                        if (phase_count == LAST_DWELL) closing <= 1'b1;
                    end
                end

                VERIFY: begin
                    if (checked && word_errors == 7'd0) phase_count <= phase_count + 1'b1;
                    else                                phase_count <= '0;
                    if (checked && word_errors == 7'd0 && phase_count == LAST_VERIFY
                            && range_flags == 12'd0) begin
                        step         <= DONE;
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
                        step_count    <= '0;
                        phase_count   <= '0;
                        search        <= 5'd0;
                        cal_phase     <= 1'b0;
                        cal_finished  <= 1'b0;
                        finishing     <= 1'b0;
                        waking        <= 1'b0;
                        searching     <= command_value[0];
                        probe         <= command_value[4:1];
                        scanning      <= 1'b0;
                        centring      <= 1'b0;
                        ranked        <= 1'b0;
                        bank          <= 2'd0;
                        pick          <= 2'd0;
                        timeout_step  <= IDLE;
                        eye_timeout   <= 1'b0;
                        range_flags   <= 12'd0;
                        end_flags     <= 12'd0;
                    end
                    WAKE: begin
                        step         <= LOCK;
                        step_count   <= '0;
                        phase_count  <= '0;
                        waking       <= 1'b1;
                        resync       <= 1'b1;
                        timeout_step <= IDLE;
                        eye_timeout  <= 1'b0;
                    end
                    STOP: step <= IDLE;
                    SET_PHASE: phase_target <= command_value[5:0];
                    SET_CTLE:  ctle_code <= command_value[2:0];
                    SET_OUTER: outer <= command_value[6:0];
                    CLEAR:     clear_counts <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

    // Drive the slice
    assign cal      = (step == CAL);
    assign retained = code;

    // Flag done and a time-out from the step and from the step that timed out.
    // Every time-out writes a running step there, and only train and wake clear
    // it, so neither flag needs a flop of its own.
    assign done    = (step == DONE);
    assign timeout = (timeout_step != IDLE);

    // Register the probe's depth, so that its select stays off the path from the
    // codes to the trim pins. A new depth is read only after the reseed that follows
    // it, so the word clock of delay costs nothing.
    always_ff @(posedge clk) probed <= ranking ? depth : {1'b0, probe};

    // Probe the centre eye while the search walks. The centre slicers of banks
    // 0 and 2 sit probe words above their calibrated words and those of banks 1
    // and 3 as far below, so a setting passes only where the eye is open by the
    // probe on both sides and not merely error-free at the centre.
    always_comb begin
        trim = code;
        if (step == EYE && !centring)
            for (int b = 0; b < 4; b++)
                trim[8 * (3 * b + 1) +: 8] = to_word(clamp(extend(to_position(code[3 * b + 1])) +
                                             (b[0] ? -$signed({5'd0, probed}) : $signed({5'd0, probed}))));
    end

endmodule
