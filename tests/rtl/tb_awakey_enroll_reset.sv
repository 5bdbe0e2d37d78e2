// Reset testbench for awakey_enroll

`timescale 1ns/1ps

module tb_awakey_enroll_reset;

    localparam int TIMEOUT_CYCLES = 20000;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        ENROLL = 1'b0;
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
    logic [3:0]  DOUT;
    logic        DONE;

    awakey_enroll dut (.*);

    array_standin array (
        .RE, .A, .MARGIN, .SRD, .PGM, .PWSEN, .PUEN, .PROG, .DOUT, .DONE
    );

    bit clock_on = 1'b0;
    always #50 if (clock_on) CLK = ~CLK;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask

    // Reduction XOR is X for any X or Z bit, at any width
    function automatic bit outputs_known();
        return (^{BUSY, ENROLL_DONE, ERRORS, SKIPPED, RE, A, MARGIN, SRD, PGM, PWSEN, PUEN, PROG}) !== 1'bx;
    endfunction

    function automatic bit array_safe();
        return PROG == 16'b0 && !PGM && !PWSEN && !PUEN && !SRD && !BUSY && RE === KEY_RE && A === KEY_A;
    endfunction

    function automatic string outputs_text();
        return $sformatf("BUSY %b DONE %b ERRORS %h SKIPPED %h RE %b A %h MARGIN %b SRD %b PGM %b PWSEN %b PUEN %b PROG %h",
                         BUSY, ENROLL_DONE, ERRORS, SKIPPED, RE, A, MARGIN, SRD, PGM, PWSEN, PUEN, PROG);
    endfunction

    // Wait for a condition with a cycle limit
    task automatic wait_for_program(output bit seen);
        int cycles;
        seen = 1'b0;
        for (cycles = 0; cycles < TIMEOUT_CYCLES && !seen; cycles++) begin
            @(negedge CLK);
            seen = PGM && PROG != 16'b0;
        end
    endtask

    task automatic wait_for_state_read(output bit seen);
        int cycles;
        seen = 1'b0;
        for (cycles = 0; cycles < TIMEOUT_CYCLES && !seen; cycles++) begin
            @(negedge CLK);
            seen = SRD && PROG != 16'b0 && PWSEN;
        end
    endtask

    task automatic start_enrollment();
        @(posedge CLK);
        #10 ENROLL = 1'b1;
        @(posedge CLK);
        @(posedge CLK);
        #10 ENROLL = 1'b0;
    endtask

    int unknown_cycles;
    int idle_bad;
    bit seen;

    initial begin
        // Reset before any clock edge
        #10 RST_N = 1'b0;
        #1;
        check(outputs_known() && array_safe() && ENROLL_DONE == 1'b0 && ERRORS == 8'b0 && SKIPPED == 8'b0,
              "asynchronous reset without a clock", outputs_text());

        // Clock while held in reset
        clock_on = 1'b1;
        unknown_cycles = 0;
        repeat (5) begin
            @(negedge CLK);
            if (!outputs_known() || !array_safe())
                unknown_cycles++;
        end
        check(unknown_cycles == 0, "held in reset", $sformatf("%0d bad cycles", unknown_cycles));

        // Idle after release
        RST_N = 1'b1;
        unknown_cycles = 0;
        idle_bad = 0;
        repeat (10) begin
            @(negedge CLK);
            if (!outputs_known())
                unknown_cycles++;
            if (!array_safe() || ENROLL_DONE)
                idle_bad++;
        end
        check(unknown_cycles == 0 && idle_bad == 0, "idle after release",
              $sformatf("%0d cycles with X or Z, %0d not idle", unknown_cycles, idle_bad));

        // Field port pass-through
        idle_bad = 0;
        for (int step = 0; step < 8; step++) begin
            #7 KEY_RE = step[0];
            KEY_A = 5'(step * 5);
            #1;
            if (RE !== KEY_RE || A !== KEY_A)
                idle_bad++;
        end
        KEY_RE = 1'b0;
        check(idle_bad == 0 && outputs_known(), "field port follows KEY_RE and KEY_A",
              $sformatf("%0d mismatches", idle_bad));

        // Reset in the middle of a program pulse
        array.draw_biases(5);
        start_enrollment();
        wait_for_program(seen);
        #20 RST_N = 1'b0;
        #1;
        check(seen && outputs_known() && array_safe(), "reset during a program pulse", outputs_text());
        @(negedge CLK);
        check(outputs_known() && array_safe(), "reset during a program pulse, next cycle", outputs_text());
        #20 RST_N = 1'b1;

        // Reset in the middle of a state read
        repeat (3) @(posedge CLK);
        start_enrollment();
        wait_for_state_read(seen);
        #20 RST_N = 1'b0;
        #1;
        check(seen && outputs_known() && array_safe(), "reset during a state read", outputs_text());
        #20 RST_N = 1'b1;

        // No X or Z after the last release
        unknown_cycles = 0;
        repeat (20) begin
            @(negedge CLK);
            if (!outputs_known() || !array_safe())
                unknown_cycles++;
        end
        check(unknown_cycles == 0 && ENROLL_DONE == 1'b0, "idle after reset from enrollment",
              $sformatf("%0d bad cycles", unknown_cycles));

        $display("tb_awakey_enroll_reset: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
