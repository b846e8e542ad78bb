// Host register block

module rx_regs #(
    parameter int ACTIVITY_BITS = 7,
    parameter int WINDOW_BITS = 10,
    parameter int WAIT_BITS = 6
) (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic [4:0]  reg_addr,
    input  logic [1:0]  reg_byte,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [7:0]  reg_rdata,
    output logic        reg_ready,
    output logic        clock_lost,
    input  logic [3:0]  phase_toggle,

    input  logic        clk_word,
    input  logic        rst_word_n,
    output logic        command_valid,
    output logic [2:0]  command_kind,
    output logic [3:0]  command_index,
    output logic [7:0]  command_value,
    input  logic [2:0]  step,
    input  logic        done,
    input  logic        locked,
    input  logic        timeout,
    input  logic [2:0]  timeout_step,
    input  logic        cal,
    input  logic [11:0] range_flags,
    input  logic [11:0] end_flags,
    input  logic [31:0] error_count,
    input  logic [31:0] msb_error_count,
    input  logic [2:0]  ctle_code,
    input  logic [6:0]  outer,
    input  logic [95:0] trim,
    input  logic [5:0]  pi_setting,
    input  logic [2:0]  eye_code,
    input  logic [39:0] eye_runs,
    input  logic        eye_timeout,
    input  logic        margin_running,
    input  logic        margin_done,
    input  logic        margin_refused,
    input  logic        margin_clamped,
    input  logic [15:0] margin_mask
);

    // Addresses
    localparam logic [4:0] COMMAND = 5'h00;
    localparam logic [4:0] STATUS = 5'h01;
    localparam logic [4:0] RANGE_FLAGS = 5'h02;
    localparam logic [4:0] END_FLAGS = 5'h03;
    localparam logic [4:0] ERRORS = 5'h04;
    localparam logic [4:0] MSB_ERRORS = 5'h05;
    localparam logic [4:0] CTLE_CODE = 5'h06;
    localparam logic [4:0] OUTER = 5'h07;
    localparam logic [4:0] TRIM_FIRST = 5'h08;
    localparam logic [4:0] TRIM_LAST = 5'h13;
    localparam logic [4:0] PHASE = 5'h14;
    localparam logic [4:0] EYE = 5'h15;
    localparam logic [4:0] EYE_RUNS_LOW = 5'h16;
    localparam logic [4:0] EYE_RUNS_HIGH = 5'h17;
    localparam logic [4:0] MARGIN_DEPTH = 5'h18;
    localparam logic [4:0] MARGIN_WORDS = 5'h19;
    localparam logic [4:0] MARGIN_STATUS = 5'h1A;
    localparam logic [4:0] MARGIN_MASK = 5'h1B;

    // Depth of the eye search's probe, in pairs of trim words
    localparam logic [2:0] PROBE_RESET = 3'd4;

    // Words a margin step judges, in units of 16, as the eye search's 48
    localparam logic [7:0] MARGIN_WORDS_RESET = 8'd3;

    // Spare indices of the trim command that carry the margin commands
    localparam logic [3:0] MARGIN_START_INDEX = 4'd12;
    localparam logic [3:0] MARGIN_WORDS_INDEX = 4'd13;

    // Mailbox slots in the order they are sent
    localparam int SLOT_CTLE = 12;
    localparam int SLOT_OUTER = 13;
    localparam int SLOT_PHASE = 14;
    localparam int SLOT_TRAIN = 15;
    localparam int SLOT_WAKE = 16;
    localparam int SLOT_STOP = 17;
    localparam int SLOT_CLEAR = 18;
    localparam int SLOT_MARGIN_WORDS = 19;
    localparam int SLOT_MARGIN = 20;
    localparam int SLOTS = 21;

    // Bytes of the clk_ref copy, by register address and byte
    localparam logic [6:0] STATUS_LOW = {STATUS, 2'd0};
    localparam logic [6:0] STATUS_HIGH = {STATUS, 2'd1};
    localparam logic [6:0] STATUS_CLOCKS = {STATUS, 2'd2};
    localparam logic [6:0] RANGE_LOW = {RANGE_FLAGS, 2'd0};
    localparam logic [6:0] RANGE_HIGH = {RANGE_FLAGS, 2'd1};
    localparam logic [6:0] EYE_LOW = {EYE, 2'd0};

    // Bit 12 of STATUS, in its second byte
    localparam logic [7:0] STALE_BIT = 8'h10;

    logic [SLOTS-1:0]       pending;
    logic [11:0][7:0]       trim_value;
    logic [2:0]             ctle_value;
    logic [6:0]             outer_value;
    logic [5:0]             phase_value;
    logic [3:0]             trim_slot;
    logic                   in_flight;
    logic                   mail_request;
    logic                   mail_request_seen;
    logic                   mail_ack;
    logic                   mail_ack_seen;
    logic [2:0]             mail_kind;
    logic [3:0]             mail_index;
    logic [7:0]             mail_value;
    logic [4:0]             next_slot;
    logic                   eye_search;
    logic [2:0]             eye_probe;
    logic [7:0]             margin_depth;
    logic [7:0]             margin_words;
    logic                   busy;

    logic [ACTIVITY_BITS-1:0] activity_count;
    logic                     activity_seen;
    logic                     activity_last;
    logic [WINDOW_BITS-1:0]   window_count;
    logic [3:0]               toggle_heard;
    logic [4:0]               edges;
    logic [4:0]               heard;
    logic [4:0]               lost;

    logic                 host_waiting;
    logic [WAIT_BITS-1:0] wait_count;
    logic                 read_in_flight;
    logic                 read_host;
    logic                 read_request;
    logic                 read_request_seen;
    logic                 read_ack;
    logic                 read_ack_seen;
    logic                 read_answered;
    logic [4:0]           request_addr;
    logic [1:0]           request_byte;
    logic                 stale;
    logic [7:0]           local_bits;
    logic [7:0]           copy_bits;
    logic [7:0]           stale_bits;

    logic                 answering;
    logic [4:0]           word_addr;
    logic [1:0]           word_byte;
    logic                 word_captured;
    logic [31:0]          field;
    logic [31:0]          source;
    logic [7:0]           answer;
    logic [23:0]          capture;

    logic [2:0]  copy_step;
    logic        copy_done;
    logic        copy_timeout;
    logic [2:0]  copy_timeout_step;
    logic [11:0] copy_range_flags;
    logic        copy_eye_timeout;

    // Registers wider than a byte, whose bytes 1 to 3 come from the capture
    function automatic logic wide(input logic [4:0] address);
        return address == ERRORS || address == MSB_ERRORS || address == EYE_RUNS_LOW ||
               address == EYE_RUNS_HIGH || address == MARGIN_MASK;
    endfunction

    // Byte of the copy that the background reads refresh after the one given
    function automatic logic [6:0] next_refresh(input logic [6:0] last);
        case (last)
            STATUS_LOW:  return STATUS_HIGH;
            STATUS_HIGH: return RANGE_LOW;
            RANGE_LOW:   return RANGE_HIGH;
            RANGE_HIGH:  return EYE_LOW;
            default:     return STATUS_LOW;
        endcase
    endfunction

    // Pick the lowest pending slot
    always_comb begin
        next_slot = 5'd0;
        for (int i = SLOTS - 1; i >= 0; i--)
            if (pending[i]) next_slot = 5'(i);
    end

    assign trim_slot = 4'(reg_addr - TRIM_FIRST);

    // Commands and codes to clk_word. The mailbox fields stay still from the
    // request toggle until its acknowledge returns, so the word side can take
    // them as they are once the toggle has crossed.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            pending      <= '0;
            in_flight    <= 1'b0;
            mail_request <= 1'b0;
            eye_search   <= 1'b1;
            eye_probe    <= PROBE_RESET;
            margin_depth <= 8'd0;
            margin_words <= MARGIN_WORDS_RESET;
        end else begin
            if (in_flight && mail_ack_seen == mail_request) in_flight <= 1'b0;

            if (!in_flight && pending != '0) begin
                in_flight          <= 1'b1;
                mail_request       <= ~mail_request;
                pending[next_slot] <= 1'b0;
            end

            // Queue host writes, a repeated write sending only its latest value
            if (reg_write) begin
                if (reg_addr == COMMAND) begin
                    if (reg_wdata[0]) pending[SLOT_TRAIN] <= 1'b1;
                    if (reg_wdata[1]) pending[SLOT_WAKE] <= 1'b1;
                    if (reg_wdata[2]) pending[SLOT_STOP] <= 1'b1;
                    if (reg_wdata[3]) pending[SLOT_CLEAR] <= 1'b1;

                    // Send the word count ahead of each margin command
                    if (reg_wdata[4]) begin
                        pending[SLOT_MARGIN_WORDS] <= 1'b1;
                        pending[SLOT_MARGIN]       <= 1'b1;
                    end
                end else if (reg_addr == CTLE_CODE) begin
                    pending[SLOT_CTLE] <= 1'b1;
                end else if (reg_addr == OUTER) begin
                    pending[SLOT_OUTER] <= 1'b1;
                end else if (reg_addr == PHASE) begin
                    pending[SLOT_PHASE] <= 1'b1;
                end else if (reg_addr == EYE) begin
                    // Keep the search bit and the probe on clk_ref. They ride in
                    // the value of each train command, so they need no crossing.
                    eye_search <= reg_wdata[4];
                    eye_probe  <= reg_wdata[7:5];

                // Keep the margin's depth and word count on clk_ref as well.
                // They ride in the two transfers of each margin command.
                end else if (reg_addr == MARGIN_DEPTH) begin
                    margin_depth <= reg_wdata;
                end else if (reg_addr == MARGIN_WORDS) begin
                    margin_words <= reg_wdata;
                end else if (reg_addr >= TRIM_FIRST && reg_addr <= TRIM_LAST) begin
                    pending[reg_addr - TRIM_FIRST] <= 1'b1;
                end
            end
        end
    end

    // Load the mailbox fields with their request, and each slot's value with
    // its pending bit. Neither is read before it is loaded, so neither has a
    // reset. A slot keeps only the bits that its command uses.
    always_ff @(posedge clk_ref) begin
        if (!in_flight && pending != '0) begin
            mail_index <= next_slot[3:0];
            mail_value <= 8'd0;
            case (int'(next_slot))
                SLOT_CTLE:  begin mail_kind <= 3'd5; mail_value <= {5'd0, ctle_value}; end
                SLOT_OUTER: begin mail_kind <= 3'd6; mail_value <= {1'b0, outer_value}; end
                SLOT_PHASE: begin mail_kind <= 3'd0; mail_value <= {2'd0, phase_value}; end
                SLOT_TRAIN: begin mail_kind <= 3'd1; mail_value <= {3'd0, eye_probe, 1'b0, eye_search}; end
                SLOT_WAKE:  mail_kind <= 3'd2;
                SLOT_STOP:  mail_kind <= 3'd3;
                SLOT_CLEAR: mail_kind <= 3'd7;
                SLOT_MARGIN_WORDS: begin
                    mail_kind  <= 3'd4;
                    mail_index <= MARGIN_WORDS_INDEX;
                    mail_value <= margin_words;
                end
                SLOT_MARGIN: begin
                    mail_kind  <= 3'd4;
                    mail_index <= MARGIN_START_INDEX;
                    mail_value <= margin_depth;
                end
                default:    begin mail_kind <= 3'd4; mail_value <= trim_value[next_slot[3:0]]; end
            endcase
        end

        if (reg_write) begin
            if (reg_addr == CTLE_CODE)
                ctle_value <= reg_wdata[2:0];
            else if (reg_addr == OUTER)
                outer_value <= reg_wdata[6:0];
            else if (reg_addr == PHASE)
                phase_value <= reg_wdata[5:0];
            else if (reg_addr >= TRIM_FIRST && reg_addr <= TRIM_LAST)
                trim_value[trim_slot] <= reg_wdata;
        end
    end

    rx_sync sync_mail_request (
        .clk(clk_word), .rst_n(rst_word_n), .d(mail_request), .q(mail_request_seen)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            command_valid <= 1'b0;
            mail_ack      <= 1'b0;
        end else begin
            command_valid <= mail_request_seen != mail_ack;
            if (mail_request_seen != mail_ack) mail_ack <= mail_request_seen;
        end
    end

    // Take the command with its toggle. It is read only while command_valid holds.
    always_ff @(posedge clk_word) begin
        if (mail_request_seen != mail_ack) begin
            command_kind  <= mail_kind;
            command_index <= mail_index;
            command_value <= mail_value;
        end
    end

    rx_sync sync_mail_ack (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(mail_ack), .q(mail_ack_seen)
    );

    assign busy = in_flight || pending != '0;

    // Toggle every 64 word clocks (128 ns). Each level then lasts longer than
    // a clk_ref period for any clk_ref above 8 MHz, so no ratio of the clocks
    // can alias the toggle into a steady level.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) activity_count <= '0;
        else             activity_count <= activity_count + 1'b1;
    end

    rx_sync sync_activity (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(activity_count[ACTIVITY_BITS-1]), .q(activity_seen)
    );

    // Catch an edge of each phase's toggle in a flop of its own, and clear it
    // from clk_ref once the synchroniser has seen it. The toggles run at 2 GHz
    // in a fixed ratio to the forwarded clock, which may be locked to clk_ref,
    // so sampling them directly could alias a running phase into a steady level.
    for (genvar i = 0; i < 4; i++) begin : phase_watch
        logic seen;
        logic clear_n;

        assign clear_n = rst_ref_n && !toggle_heard[i];

        always_ff @(posedge phase_toggle[i] or negedge clear_n) begin
            if (!clear_n) seen <= 1'b0;
            else          seen <= 1'b1;
        end

        rx_sync sync_toggle (.clk(clk_ref), .rst_n(rst_ref_n), .d(seen), .q(toggle_heard[i]));
    end

    assign edges = {activity_seen != activity_last, toggle_heard};

    // Flag a clock lost after a whole window of 1024 clk_ref cycles without
    // an edge, and clear its flag at its next edge. A window is longer than a
    // level of the clk2g activity toggle for any clk_ref below 8 GHz.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            activity_last <= 1'b0;
            window_count  <= '0;
            heard         <= '0;
            lost          <= '0;
        end else begin
            activity_last <= activity_seen;
            window_count  <= window_count + 1'b1;
            if (window_count == '1) begin
                heard <= edges;
                lost  <= ~heard & ~edges;
            end else begin
                heard <= heard | edges;
                lost  <= lost & ~edges;
            end
        end
    end

    assign clock_lost = |lost;

    // Read requests to clk_word. The request fields stay still from the toggle
    // until the acknowledge has crossed back. The word side loads the answer with
    // its acknowledge toggle and keeps it until the next request, so the answer
    // has been stable for two clk_ref edges when clk_ref takes it.
    rx_sync sync_read_request (
        .clk(clk_word), .rst_n(rst_word_n), .d(read_request), .q(read_request_seen)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            answering <= 1'b0;
            read_ack  <= 1'b0;
        end else begin
            answering <= read_request_seen != read_ack && !answering;
            if (answering) read_ack <= read_request_seen;
        end
    end

    // Take the request fields with the toggle, then answer from word-side flops only
    always_ff @(posedge clk_word) begin
        if (read_request_seen != read_ack && !answering) begin
            word_addr <= request_addr;
            word_byte <= request_byte;
        end
        if (answering) answer <= source[8 * word_byte +: 8];
    end

    // Select the addressed register
    always_comb begin
        field = 32'd0;
        case (word_addr)
            STATUS:        field = {20'd0, timeout_step, cal, 2'd0, timeout, locked, done, step};
            RANGE_FLAGS:   field = {20'd0, range_flags};
            END_FLAGS:     field = {20'd0, end_flags};
            ERRORS:        field = error_count;
            MSB_ERRORS:    field = msb_error_count;
            CTLE_CODE:     field = {29'd0, ctle_code};
            OUTER:         field = {25'd0, outer};
            PHASE:         field = {26'd0, pi_setting};
            EYE:           field = {28'd0, eye_timeout, eye_code};
            EYE_RUNS_LOW:  field = {3'd0, eye_runs[19:15], 3'd0, eye_runs[14:10],
                                    3'd0, eye_runs[9:5], 3'd0, eye_runs[4:0]};
            EYE_RUNS_HIGH: field = {3'd0, eye_runs[39:35], 3'd0, eye_runs[34:30],
                                    3'd0, eye_runs[29:25], 3'd0, eye_runs[24:20]};
            MARGIN_STATUS: field = {28'd0, margin_clamped, margin_refused, margin_done, margin_running};
            MARGIN_MASK:   field = {16'd0, margin_mask};
            default:
                if (word_addr >= TRIM_FIRST && word_addr <= TRIM_LAST)
                    field = {24'd0, trim[8 * (word_addr - TRIM_FIRST) +: 8]};
        endcase
    end

    // Serve bytes 1 to 3 of a wide register from the capture that its byte 0 made
    assign word_captured = wide(word_addr) && word_byte != 2'd0;
    assign source = word_captured ? {capture, 8'd0} : field;

    // Capture the whole of a wide register when its byte 0 is read. Bytes 1 to 3
    // read before any byte 0 then give 0.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)                                        capture <= '0;
        else if (answering && wide(word_addr) && word_byte == 2'd0) capture <= field[31:8];
    end

    rx_sync sync_read_ack (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(read_ack), .q(read_ack_seen)
    );

    assign read_answered = read_in_flight && read_ack_seen == read_request;

    // Bits that clk_ref holds itself, and the copy's bits, in the addressed byte
    always_comb begin
        local_bits = 8'd0;
        copy_bits  = 8'd0;
        case ({reg_addr, reg_byte})
            STATUS_LOW: begin
                local_bits = {busy, clock_lost, 6'd0};
                copy_bits  = {2'd0, copy_timeout, 1'b0, copy_done, copy_step};
            end
            STATUS_HIGH: copy_bits = {4'd0, copy_timeout_step, 1'b0};
            STATUS_CLOCKS: local_bits = {3'd0, lost};
            RANGE_LOW:   copy_bits = copy_range_flags[7:0];
            RANGE_HIGH:  copy_bits = {4'd0, copy_range_flags[11:8]};
            EYE_LOW: begin
                local_bits = {eye_probe, eye_search, 4'd0};
                copy_bits  = {4'd0, copy_eye_timeout, 3'd0};
            end
            {MARGIN_DEPTH, 2'd0}: local_bits = margin_depth;
            {MARGIN_WORDS, 2'd0}: local_bits = margin_words;
            default: ;
        endcase
    end

    assign stale_bits = copy_bits | local_bits | ({reg_addr, reg_byte} == STATUS_HIGH ? STALE_BIT : 8'd0);

    // Host reads. The host holds reg_addr and reg_byte from reg_read until
    // reg_ready. A request that has not come back within 2^WAIT_BITS - 1 clk_ref
    // cycles, or any read while clock_lost is set or while an abandoned request
    // is still out, is answered from the copy and sets the stale bit.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            host_waiting      <= 1'b0;
            wait_count        <= '0;
            read_in_flight    <= 1'b0;
            read_host         <= 1'b0;
            read_request      <= 1'b0;
            request_addr      <= STATUS;
            request_byte      <= 2'd0;
            reg_rdata         <= 8'd0;
            reg_ready         <= 1'b0;
            stale             <= 1'b0;
            copy_step         <= 3'd0;
            copy_done         <= 1'b0;
            copy_timeout      <= 1'b0;
            copy_timeout_step <= 3'd0;
            copy_range_flags  <= 12'd0;
            copy_eye_timeout  <= 1'b0;
        end else begin
            reg_ready <= 1'b0;

            // Take each answer, refreshing the copy from any of its bytes
            if (read_answered) begin
                read_in_flight <= 1'b0;
                read_host      <= 1'b0;
                case ({request_addr, request_byte})
                    STATUS_LOW:  {copy_timeout, copy_done, copy_step} <= {answer[5], answer[3], answer[2:0]};
                    STATUS_HIGH: copy_timeout_step <= answer[3:1];
                    RANGE_LOW:   copy_range_flags[7:0] <= answer;
                    RANGE_HIGH:  copy_range_flags[11:8] <= answer[3:0];
                    EYE_LOW:     copy_eye_timeout <= answer[3];
                    default: ;
                endcase
            end

            // Answer the host from clk_word, or from the copy
            if (host_waiting && read_answered && read_host) begin
                host_waiting <= 1'b0;
                reg_ready    <= 1'b1;
                reg_rdata    <= answer | local_bits;
                if ({reg_addr, reg_byte} == STATUS_HIGH) begin
                    // Report a stale answer since the last read of this byte, then clear it
                    reg_rdata <= answer | (stale ? STALE_BIT : 8'd0);
                    stale     <= 1'b0;
                end
            end else if (host_waiting && (clock_lost || wait_count == '1)) begin
                host_waiting <= 1'b0;
                reg_ready    <= 1'b1;
                reg_rdata    <= stale_bits;
                stale        <= 1'b1;
            end else if (reg_read && !host_waiting && (clock_lost || (read_in_flight && read_host))) begin
                reg_ready <= 1'b1;
                reg_rdata <= stale_bits;
                stale     <= 1'b1;
            end else if (reg_read && !host_waiting) begin
                host_waiting <= 1'b1;
                wait_count   <= '0;
            end

            if (host_waiting) wait_count <= wait_count + 1'b1;

            // Send the host's request first, else refresh the next byte of the copy
            if (!read_in_flight) begin
                read_in_flight <= 1'b1;
                read_request   <= ~read_request;
                if (host_waiting) begin
                    read_host    <= 1'b1;
                    request_addr <= reg_addr;
                    request_byte <= reg_byte;
                end else begin
                    {request_addr, request_byte} <= next_refresh({request_addr, request_byte});
                end
            end
        end
    end

endmodule
