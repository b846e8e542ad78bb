// Interpolator setting

module rx_phase #(
    // Eight word clocks (16 ns) a step. The deserialiser and the checker hold at
    // most three words sampled at the old setting, and the interpolators and
    // clk_buf settle within a few 4 GHz periods, so every word after the settle
    // was sampled at the new setting.
    parameter int SETTLE_WORDS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] target,
    output logic [5:0] setting,
    output logic       arrived
);

    localparam int SETTLE_BITS = $clog2(SETTLE_WORDS);
    localparam logic [SETTLE_BITS-1:0] LAST_SETTLE = SETTLE_BITS'(SETTLE_WORDS - 1);

    logic [SETTLE_BITS-1:0] settle_count;
    logic                   settled;

    assign settled = settle_count == '0;
    assign arrived = settled && setting == target;

    // Step once a settle time. The setting leaves on these flops with no gate
    // after them, because the slice's clocks and this logic's own clock follow
    // every bit of it.
    //
    // Step forward only, through 63 to 0, even when the target lies one step
    // back. The interpolator hands a quadrant over with a delayed select that
    // is safe only upward.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            setting      <= 6'd0;
            settle_count <= '0;
        end else if (!settled) begin
            settle_count <= settle_count - 1'b1;
        end else if (setting != target) begin
            setting      <= setting + 6'd1;
            settle_count <= LAST_SETTLE;
        end
    end

endmodule
