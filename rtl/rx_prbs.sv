// PRBS7 checker

module rx_prbs #(
    parameter int LOCK_WORDS = 4,
    parameter int UNLOCK_ERRORS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word_in,
    input  logic        resync,
    input  logic        clear_counts,
    output logic [63:0] word,
    output logic [31:0] reference_msb,
    output logic [31:0] reference_lsb,
    output logic        checked,
    output logic [6:0]  word_errors,
    output logic        msb_clean,
    output logic        locked,
    output logic [31:0] error_count,
    output logic [31:0] msb_error_count
);

    // Count in a tree of nibbles, pairs and halves, to keep the adders shallow
    function automatic logic [5:0] ones(input logic [31:0] bits);
        logic [7:0][2:0] nibble;
        logic [3:0][3:0] pair;
        logic [1:0][4:0] half;
        for (int i = 0; i < 8; i++)
            nibble[i] = 3'(bits[4 * i]) + 3'(bits[4 * i + 1]) + 3'(bits[4 * i + 2]) + 3'(bits[4 * i + 3]);
        for (int i = 0; i < 4; i++) pair[i] = 4'(nibble[2 * i]) + 4'(nibble[2 * i + 1]);
        for (int i = 0; i < 2; i++) half[i] = 5'(pair[2 * i]) + 5'(pair[2 * i + 1]);
        return 6'(half[0]) + 6'(half[1]);
    endfunction

    function automatic logic [31:0] saturating_add(input logic [31:0] count, input logic [6:0] amount);
        logic [32:0] sum;
        sum = {1'b0, count} + {26'd0, amount};
        return sum[32] ? 32'hFFFF_FFFF : sum[31:0];
    endfunction

    // Count clean words up to the last one before lock
    localparam int COUNT_BITS = (LOCK_WORDS > 1) ? $clog2(LOCK_WORDS) : 1;
    localparam logic [COUNT_BITS-1:0] LAST_GOOD = COUNT_BITS'(LOCK_WORDS - 1);
    localparam logic [5:0] UNLOCK_LIMIT = 6'(UNLOCK_ERRORS);

    // Find the taps of each reference symbol on the state, seven bits an
    // entry. Entry k is symbol k - 32 of the msb stream, counted from the first
    // symbol of the sample, and the state holds symbols -7 to -1. The recursion
    // runs back over the held word and on to symbol 95, so entries 64 to 127
    // are the msbs 64 symbols after the held word and the sample, which are
    // their lsbs.
    function automatic logic [895:0] line_taps();
        logic [895:0] taps;
        taps = '0;
        for (int k = 0; k < 7; k++) taps[7 * (25 + k) +: 7] = 7'(1) << k;
        for (int k = 24; k >= 0; k--) taps[7 * k +: 7] = taps[7 * (k + 7) +: 7] ^ taps[7 * (k + 1) +: 7];
        for (int k = 32; k < 128; k++) taps[7 * k +: 7] = taps[7 * (k - 7) +: 7] ^ taps[7 * (k - 6) +: 7];
        return taps;
    endfunction

    localparam logic [895:0] TAPS = line_taps();

    logic [63:0]           sample;
    logic [6:0]            state;
    logic [127:0]          line;
    logic [31:0]           msb, lsb;
    logic [38:0]           received;
    logic [31:0]           expected;
    logic [31:0]           expected_lsb;
    logic [5:0]            msb_errors, lsb_errors;
    logic                  clean;
    logic [COUNT_BITS-1:0] good_words;
    logic                  bad_word;
    logic [5:0]            msb_word_errors;
    logic                  counted;

    // Register the deserialiser's word. It has no reset, because every bit is
    // written on each word clock and the checker starts unlocked, so a word or
    // two of old data only delays the lock.
    always_ff @(posedge clk) begin
        sample <= word_in;
    end

    // Split symbols into msb and lsb streams
    always_comb begin
        for (int i = 0; i < 32; i++) begin
            msb[i] = sample[2 * i];
            lsb[i] = sample[2 * i + 1];
        end
    end

    // Run the reference line from the state
    always_comb begin
        for (int k = 0; k < 128; k++) line[k] = ^(state & TAPS[7 * k +: 7]);
    end

    // Predict each msb from the two taps of x^7 + x^6 + 1. While unlocked the
    // taps are the received bits, so the check synchronises itself; once
    // locked the reference runs free and an error counts exactly once.
    always_comb begin
        received = {msb, state};
        for (int i = 0; i < 32; i++)
            expected[i] = locked ? line[32 + i] : received[i] ^ received[i + 1];
    end

    assign expected_lsb = line[127:96];

    assign msb_errors = ones(expected ^ msb);
    assign lsb_errors = ones(expected_lsb ^ lsb);
    assign clean = (expected == msb) && (msb != 32'd0);

    // Keep the last seven symbols of the msb stream as checked. The state has
    // no reset, because the checker starts unlocked and loads it from the
    // first word.
    always_ff @(posedge clk) begin
        state <= locked ? line[63:57] : msb[31:25];
    end

    // Give the reference of the held word. It is right only for a word that was
    // checked while locked, and no other word reads it.
    assign reference_msb = line[31:0];
    assign reference_lsb = line[95:64];

    // Track lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            good_words <= '0;
            bad_word   <= 1'b0;
        end else if (resync) begin
            locked     <= 1'b0;
            good_words <= '0;
            bad_word   <= 1'b0;
        end else begin
            if (!locked) begin
                bad_word <= 1'b0;
                if (!clean)                       good_words <= '0;
                else if (good_words == LAST_GOOD) locked <= 1'b1;
                else                              good_words <= good_words + 1'b1;
            end else if (msb_errors > UNLOCK_LIMIT) begin
                // Drop lock on two bad words in a row
                bad_word <= 1'b1;
                if (bad_word) begin
                    locked     <= 1'b0;
                    good_words <= '0;
                end
            end else begin
                bad_word <= 1'b0;
            end
        end
    end

    // Register the word with its errors
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word        <= 64'd0;
            checked     <= 1'b0;
            word_errors <= 7'd0;
            msb_clean   <= 1'b0;
            counted     <= 1'b0;
        end else begin
            word        <= sample;
            checked     <= locked && !resync;
            word_errors <= locked ? {1'b0, msb_errors} + {1'b0, lsb_errors} : 7'd0;
            msb_clean   <= clean;
            counted     <= locked && !resync && !clear_counts;
        end
    end

    always_ff @(posedge clk) begin
        msb_word_errors <= msb_errors;
    end

    // Count errors while locked, from the registered errors of each word, so
    // that the wide counters need not wait for the error count of a word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_count     <= 32'd0;
            msb_error_count <= 32'd0;
        end else if (resync || clear_counts) begin
            error_count     <= 32'd0;
            msb_error_count <= 32'd0;
        end else if (counted) begin
            error_count     <= saturating_add(error_count, word_errors);
            msb_error_count <= saturating_add(msb_error_count, {1'b0, msb_word_errors});
        end
    end

endmodule
