// Sequencer reset from an unknown start

`timescale 1ns/1ps

module reset_case #(
    parameter bit    CLOCKED = 1'b1,
    parameter logic  RESET_START = 1'bx,
    parameter string NAME = "case"
) ();

    localparam realtime CLOCK_NS = 100.0;

    logic        CLK = 1'b0;
    logic        RST_N = RESET_START;
    logic        ENROLL = 1'bx;
    logic        KEY_RE = 1'b0;
    logic [4:0]  KEY_A = 5'b0;
    logic        BUSY;
    logic        ENROLL_DONE;
    logic [7:0]  ERRORS;
    logic [7:0]  SKIPPED;
    logic        RE;
    logic [4:0]  A;
    logic        MARGIN;
    logic        SRD;
    logic        PGM;
    logic        PWSEN;
    logic        PUEN;
    logic [15:0] PROG;
    logic [3:0]  DOUT = 4'bx;
    logic        DONE = 1'bx;

    awakey_enroll sequencer (.*);

    bit clock_on = CLOCKED;

    always #(CLOCK_NS / 2) if (clock_on) CLK = ~CLK;

    int checks = 0;
    int failures = 0;
    int unknown_total = 0;
    bit finished = 1'b0;

    function automatic logic [46:0] outputs();
        return {BUSY, ENROLL_DONE, ERRORS, SKIPPED, RE, A, MARGIN, SRD, PGM, PWSEN, PUEN, PROG};
    endfunction

    function automatic int unknown_bits();
        logic [46:0] value;
        int count;
        value = outputs();
        count = 0;
        for (int index = 0; index < 47; index++)
            count += $isunknown(value[index]);
        return count;
    endfunction

    function automatic bit array_safe();
        return PROG === 16'b0 && PGM === 1'b0 && PWSEN === 1'b0 && PUEN === 1'b0 && SRD === 1'b0
               && MARGIN === 1'b0 && BUSY === 1'b0 && RE === KEY_RE && A === KEY_A;
    endfunction

    // Count unknown output bits and report the check
    task automatic check_known(input string what);
        int unknown;
        unknown = unknown_bits();
        unknown_total += unknown;
        checks++;
        if (unknown == 0 && array_safe()) begin
            $display("PASS %s: %s (outputs %h)", NAME, what, outputs());
        end else begin
            failures++;
            $display("FAIL %s: %s, %0d unknown output bits, array %s (outputs %b)", NAME, what, unknown,
                     array_safe() ? "safe" : "not safe", outputs());
        end
    endtask

    initial begin
        // Run from unknown flops and inputs
        $display("%s: power-up with unknown flops, ENROLL, DOUT and DONE, RST_N at %b", NAME, RESET_START);
        #(3 * CLOCK_NS + 7);
        checks++;
        if (unknown_bits() == 0) begin
            failures++;
            $display("FAIL %s: outputs known before RST_N, so the start was not unknown", NAME);
        end else begin
            $display("PASS %s: %0d output bits unknown before RST_N", NAME, unknown_bits());
        end

        // Assert RST_N between clock edges
        RST_N = 1'b0;
        #(CLOCK_NS);
        check_known("one clock after RST_N");

        // Hold reset with unknown inputs
        clock_on = 1'b1;
        repeat (5) #(CLOCK_NS);
        check_known("held in reset with ENROLL, DOUT and DONE unknown");

        // Release with known inputs
        ENROLL = 1'b0;
        DOUT = 4'b0;
        DONE = 1'b0;
        @(negedge CLK);
        RST_N = 1'b1;
        repeat (10) @(negedge CLK);
        check_known("idle after release");

        // Field port while idle
        KEY_A = 5'd19;
        KEY_RE = 1'b1;
        #1;
        check_known("field port passed through");
        KEY_RE = 1'b0;
        finished = 1'b1;
    end

endmodule

module tb_reset;

    reset_case #(.CLOCKED(1'b0), .RESET_START(1'bx), .NAME("clock stopped")) stopped ();
    reset_case #(.CLOCKED(1'b1), .RESET_START(1'bx), .NAME("clock running")) running ();
    reset_case #(.CLOCKED(1'b1), .RESET_START(1'b1), .NAME("reset released")) released ();

    initial begin
        wait (stopped.finished && running.finished && released.finished);
        $display("sequencer_reset: %0d checks, %0d failures, %0d unknown outputs",
                 stopped.checks + running.checks + released.checks,
                 stopped.failures + running.failures + released.failures,
                 stopped.unknown_total + running.unknown_total + released.unknown_total);
        $finish;
    end

endmodule
