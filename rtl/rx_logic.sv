// Receive logic

module rx_logic (
    input  logic        clk2g,
    input  logic [15:0] dout,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  phase_toggle,

    input  logic [4:0]  reg_addr,
    input  logic [1:0]  reg_byte,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [7:0]  reg_rdata,
    output logic        reg_ready,

    output logic        cal,
    output logic [2:0]  ctle_code,
    output logic [5:0]  pi_setting,
    output logic [95:0] trim,
    output logic [95:0] trim_n,

    output logic        clk_word,
    output logic [63:0] word,

    output logic        done,
    output logic        timeout,
    output logic        locked,
    output logic        clock_lost,
    output logic [2:0]  step,
    output logic [6:0]  word_errors
);

    logic        rst_clk2g_n, rst_word_n, rst_ref_n;
    logic [63:0] gathered_word;
    logic        resync, trained_resync, clear_counts, checked;
    logic [31:0] reference_msb, reference_lsb;
    logic [31:0] error_count, msb_error_count;
    logic        command_valid;
    logic [2:0]  command_kind;
    logic [3:0]  command_index;
    logic [7:0]  command_value;
    logic [6:0]  outer;
    logic [2:0]  timeout_step;
    logic [11:0] range_flags, end_flags;
    logic        msb_clean;
    logic [5:0]  phase_target, trained_target;
    logic [95:0] trained_trim, retained_trim;
    logic        phase_arrived;
    logic [2:0]  eye_code;
    logic [39:0] eye_runs;
    logic        eye_timeout;
    logic        margin_running, margin_done, margin_refused, margin_clamped;
    logic [15:0] margin_mask;

    // Release reset in each domain
    rx_reset_sync reset_clk2g (.clk(clk2g), .rst_n(rst_n), .rst_sync_n(rst_clk2g_n));
    rx_reset_sync reset_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    rx_reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

    rx_deser deser (
        .clk2g(clk2g), .rst_n(rst_clk2g_n), .dout(dout), .clk_word(clk_word), .word(gathered_word)
    );

    rx_prbs prbs (
        .clk(clk_word), .rst_n(rst_word_n), .word_in(gathered_word), .resync(resync),
        .clear_counts(clear_counts), .word(word), .reference_msb(reference_msb),
        .reference_lsb(reference_lsb), .checked(checked), .word_errors(word_errors),
        .msb_clean(msb_clean), .locked(locked), .error_count(error_count), .msb_error_count(msb_error_count)
    );

    rx_train train (
        .clk(clk_word), .rst_n(rst_word_n), .command_valid(command_valid),
        .command_kind(command_kind), .command_index(command_index), .command_value(command_value),
        .word(word), .reference_msb(reference_msb), .reference_lsb(reference_lsb),
        .checked(checked), .word_errors(word_errors), .msb_clean(msb_clean),
        .phase_arrived(phase_arrived), .resync(trained_resync), .clear_counts(clear_counts), .cal(cal),
        .ctle_code(ctle_code), .phase_target(trained_target), .trim(trained_trim),
        .retained(retained_trim), .outer(outer),
        .step(step), .done(done), .timeout(timeout), .timeout_step(timeout_step),
        .range_flags(range_flags), .end_flags(end_flags), .eye_code(eye_code),
        .eye_runs(eye_runs), .eye_timeout(eye_timeout)
    );

    // Probe and walk the trained point while a margin command runs
    rx_margin margin (
        .clk(clk_word), .rst_n(rst_word_n), .clock_lost(clock_lost), .command_valid(command_valid),
        .command_kind(command_kind), .command_index(command_index), .command_value(command_value),
        .step(step), .trained_trim(trained_trim), .retained(retained_trim), .trained_target(trained_target),
        .trained_resync(trained_resync), .phase_arrived(phase_arrived), .msb_clean(msb_clean),
        .trim(trim), .phase_target(phase_target), .resync(resync), .running(margin_running),
        .done(margin_done), .refused(margin_refused), .clamped(margin_clamped), .mask(margin_mask)
    );

    rx_phase phase (
        .clk(clk_word), .rst_n(rst_word_n), .target(phase_target), .setting(pi_setting),
        .arrived(phase_arrived)
    );

    // The trim DACs take each code bit in both polarities
    assign trim_n = ~trim;

    rx_regs regs (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .reg_addr(reg_addr), .reg_byte(reg_byte),
        .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_read(reg_read), .reg_rdata(reg_rdata),
        .reg_ready(reg_ready), .clock_lost(clock_lost), .phase_toggle(phase_toggle),
        .clk_word(clk_word), .rst_word_n(rst_word_n), .command_valid(command_valid),
        .command_kind(command_kind), .command_index(command_index), .command_value(command_value),
        .step(step), .done(done), .locked(locked), .timeout(timeout), .timeout_step(timeout_step),
        .cal(cal), .range_flags(range_flags), .end_flags(end_flags), .error_count(error_count),
        .msb_error_count(msb_error_count), .ctle_code(ctle_code), .outer(outer), .trim(trained_trim),
        .pi_setting(pi_setting), .eye_code(eye_code), .eye_runs(eye_runs),
        .eye_timeout(eye_timeout), .margin_running(margin_running), .margin_done(margin_done),
        .margin_refused(margin_refused), .margin_clamped(margin_clamped), .margin_mask(margin_mask)
    );

endmodule
