// Margin scan

module rx_margin (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clock_lost,

    input  logic        command_valid,
    input  logic [2:0]  command_kind,
    input  logic [3:0]  command_index,
    input  logic [7:0]  command_value,

    input  logic [2:0]  step,
    input  logic [95:0] trained_trim,
    input  logic [95:0] retained,
    input  logic [5:0]  trained_target,
    input  logic        trained_resync,
    input  logic        phase_arrived,
    input  logic        msb_clean,

    output logic [95:0] trim,
    output logic [5:0]  phase_target,
    output logic        resync,

    output logic        running,
    output logic        done,
    output logic        refused,
    output logic        clamped,
    output logic [15:0] mask
);

    // Steps of rx_train
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] DONE = 3'd5;

    // Commands. Margin commands take spare indices of the trim command, which
    // rx_train ignores, so the command field keeps its width.
    localparam logic [2:0] STOP = 3'd3;
    localparam logic [2:0] SET_TRIM = 3'd4;
    localparam logic [3:0] MARGIN_START = 4'd12;
    localparam logic [3:0] MARGIN_WORDS = 4'd13;

    // The checker drops lock on the word after a resync and seeds itself from
    // the next, so the first three words after a resync are not judged
    localparam logic [12:0] FIRST_JUDGED = 13'd4;

    localparam logic [7:0] BOTTOM = 8'h80;
    localparam logic [7:0] TOP = 8'h7F;

    function automatic logic [7:0] to_word(input logic [7:0] position);
        return {~position[7], position[7] ? ~position[6:0] : position[6:0]};
    endfunction

    function automatic logic [7:0] to_position(input logic [7:0] code);
        return {~code[7], code[7] ? code[6:0] : ~code[6:0]};
    endfunction

    function automatic logic signed [9:0] extend(input logic [7:0] value);
        return $signed({{2{value[7]}}, value});
    endfunction

    logic        active;
    logic        clear_n;
    logic        homing;
    logic        trained;
    logic [7:0]  depth;
    logic [7:0]  words;
    logic [3:0]  scan_step;
    logic [12:0] count;
    logic [12:0] last_judged;
    logic        passing;
    logic        probing;
    logic        starting;
    logic        stopping;
    logic        accepted;
    logic        measured;
    logic        finishing;
    logic        beyond;
    logic        judging /*verilator public_flat_rd*/;

    logic signed [9:0] moved;
    logic [7:0]        probed;
    logic [3:0][7:0]   next_words;
    logic [3:0][7:0]   probed_words;

    assign starting = command_valid && command_kind == SET_TRIM && command_index == MARGIN_START;
    assign stopping = command_valid && command_kind == STOP;
    assign accepted = step == IDLE && trained;

    // Judge the word count from the resync, which the host sets in units of
    // 16 words; 0 stands for 4096
    assign probing     = active && step == IDLE;
    assign last_judged = {words == 8'd0, words, 4'd0} | (FIRST_JUDGED - 13'd1);
    assign judging     = probing && count >= FIRST_JUDGED;
    assign measured    = probing && count == last_judged;
    assign finishing   = measured && scan_step == 4'd15;

    // Move every centre code by the depth, held at the trim ends
    always_comb begin
        beyond = 1'b0;
        moved  = '0;
        probed = '0;
        for (int b = 0; b < 4; b++) begin
            moved  = extend(to_position(retained[8 * (3 * b + 1) +: 8])) + extend(depth);
            probed = moved[7:0];
            if (moved > 10'sd127) begin
                probed = TOP;
                beyond = 1'b1;
            end else if (moved < -10'sd128) begin
                probed = BOTTOM;
                beyond = 1'b1;
            end
            next_words[b] = to_word(probed);
        end
    end

    // Register the probed codes, so that the adder stays off the path to the trim
    // pins. They are read only while probing, a word clock or more after the depth
    // is loaded, so they need no reset.
    always_ff @(posedge clk) probed_words <= next_words;

    always_comb begin
        trim = trained_trim;
        if (probing)
            for (int b = 0; b < 4; b++) trim[8 * (3 * b + 1) +: 8] = probed_words[b];
    end

    // Walk forward from the trained setting, and reseed the checker once it has settled
    assign phase_target = probing ? trained_target + {2'b00, scan_step} : trained_target;
    assign resync       = trained_resync || (probing && count == '0 && phase_arrived);
    assign running      = active || homing;

    // Clear the command at once on reset or clock loss. clock_lost comes from
    // clk_ref, and with the receive clocks stopped clk_word has no edge to
    // clear on, so the probe would still be applied when they return.
    assign clear_n = rst_n && !clock_lost;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)                                   active <= 1'b0;
        else if (starting)                              active <= accepted;
        else if (stopping || step != IDLE || finishing) active <= 1'b0;
    end

    // Track the trained link, and the flags and mask of the last command
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trained <= 1'b0;
            homing  <= 1'b0;
            done    <= 1'b0;
            refused <= 1'b0;
            clamped <= 1'b0;
            mask    <= '0;
        end else begin
            if (step == DONE)      trained <= 1'b1;
            else if (step != IDLE) trained <= 1'b0;

            if (probing && beyond) clamped <= 1'b1;
            if (measured)          mask[scan_step] <= passing && msb_clean;

            // Set done once the setting is back at the trained point
            if (finishing) homing <= 1'b1;
            if (homing && phase_arrived) begin
                homing <= 1'b0;
                done   <= 1'b1;
            end
            if (stopping || step != IDLE) homing <= 1'b0;

            if (starting) begin
                refused <= !accepted;
                if (accepted) begin
                    homing  <= 1'b0;
                    done    <= 1'b0;
                    clamped <= 1'b0;
                    mask    <= '0;
                end
            end
        end
    end

    // Count the words of each step. Each of these is loaded before it is read,
    // so none has a reset.
    always_ff @(posedge clk) begin
        if (command_valid && command_kind == SET_TRIM && command_index == MARGIN_WORDS)
            words <= command_value;

        if (starting) begin
            depth     <= command_value;
            scan_step <= 4'd0;
            count     <= '0;
        end else if (probing) begin
            if (count == '0) begin
                passing <= 1'b1;
                if (phase_arrived) count <= 13'd1;
            end else if (measured) begin
                count     <= '0;
                scan_step <= scan_step + 4'd1;
            end else begin
                count <= count + 13'd1;
            end
            if (judging && !msb_clean) passing <= 1'b0;
        end
    end

endmodule
