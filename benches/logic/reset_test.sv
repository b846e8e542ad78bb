// Reset test of rx_logic

`timescale 1ps / 1ps

module reset_test;

    logic        clk2g = 1'b0;
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  phase_toggle = 4'd0;
    logic [15:0] dout = 16'd0;
    logic [4:0]  reg_addr = 5'd0;
    logic [1:0]  reg_byte = 2'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_write = 1'b0;
    logic        reg_read = 1'b0;

    wire [7:0]  reg_rdata;
    wire        reg_ready;
    wire        cal;
    wire [2:0]  ctle_code;
    wire [5:0]  pi_setting;
    wire [95:0] trim;
    wire [95:0] trim_n;
    wire        clk_word;
    wire [63:0] word;
    wire        done;
    wire        timeout;
    wire        locked;
    wire        clock_lost;
    wire [2:0]  step;
    wire [6:0]  word_errors;

    rx_logic dut (.*);

    // Run both clocks through reset, clk_ref at an unrelated rate
    always #250 clk2g = ~clk2g;
    always #4737 clk_ref = ~clk_ref;

    // Toggle each phase's divide-by-two with clk2g, as the slice does
    always #250 phase_toggle = ~phase_toggle;

    // Drive dout after the falling edge, as the slice does
    always @(negedge clk2g) dout <= 16'($random);

    logic [14:0] unknown = 15'd0;

    // Mark every output that holds an unknown bit now
    task automatic sample(input string moment);
        logic [14:0] now;
        now = {$isunknown(reg_rdata), $isunknown(reg_ready), $isunknown(cal), $isunknown(ctle_code),
               $isunknown(pi_setting), $isunknown(trim),
               $isunknown(trim_n), $isunknown(clk_word), $isunknown(word), $isunknown(done),
               $isunknown(timeout), $isunknown(locked), $isunknown(clock_lost), $isunknown(step),
               $isunknown(word_errors)};
        $display("reset_test: %0d outputs unknown %s", $countones(now), moment);
        unknown = unknown | now;
    endtask

    // Strobe a read and hold the address until reg_ready. A read that gets no
    // answer counts the read port as unknown.
    task automatic read_register(input logic [4:0] address, input logic [1:0] index);
        int cycles;
        @(negedge clk_ref);
        reg_addr = address;
        reg_byte = index;
        reg_read = 1'b1;
        @(negedge clk_ref) reg_read = 1'b0;
        for (cycles = 0; cycles < 256 && reg_ready !== 1'b1; cycles++) @(negedge clk_ref);
        if (reg_ready !== 1'b1) begin
            $display("reset_test: no answer to register %0d byte %0d", address, index);
            unknown[14:13] = 2'b11;
        end else begin
            $display("reset_test: register %0d byte %0d reads %h", address, index, reg_rdata);
        end
    endtask

    // Assert reset with the clocks running, then release it
    initial begin
        #2000 rst_n = 1'b0;
        $display("reset_test: reset asserted with clocks running");
        #100000 sample("in reset");

        @(negedge clk_ref) rst_n = 1'b1;
        $display("reset_test: reset released");
        #200000 sample("after release");

        read_register(5'h01, 2'd0);
        read_register(5'h04, 2'd1);
        sample("after two reads");

        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
