// Enrollment testbench for awakey_enroll

`timescale 1ns/1ps

module tb_awakey_enroll;

    localparam int PULSE_CYCLES      = 20;
    localparam int POWER_DOWN_CYCLES = 2;
    localparam int MAX_ATTEMPTS      = 8;
    localparam int TIMEOUT_CYCLES    = 20000;
    localparam int SEED              = 11;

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

    always #50 CLK = ~CLK;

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

    // Protocol monitors, sampled mid-cycle
    int pulse_count = 0;
    int pulse_bad = 0;
    int pulse_length = 0;
    int power_down_count = 0;
    int power_down_bad = 0;
    int power_off_cycles = 0;
    bit powered_before = 1'b0;
    int state_read_cycles = 0;
    int state_read_bad = 0;
    int stray_prog = 0;
    int window_checks = 0;
    int window_bad = 0;
    int passthrough_bad = 0;
    logic        pgm_last = 1'b0;
    logic        puen_last = 1'b0;
    logic [15:0] prog_last = 16'b0;

    always @(negedge CLK) begin
        if (RST_N) begin
            // Program pulse length
            if (PGM && PROG != 16'b0)
                pulse_length++;
            if (pgm_last && prog_last != 16'b0 && PROG == 16'b0) begin
                pulse_count++;
                if (pulse_length != PULSE_CYCLES) begin
                    pulse_bad++;
                    $display("  pulse of %0d cycles at %0t", pulse_length, $realtime);
                end
            end
            if (PROG == 16'b0)
                pulse_length = 0;

            // Power-down interval
            if (!PUEN && !PWSEN)
                power_off_cycles++;
            if (PUEN && !puen_last) begin
                if (powered_before) begin
                    power_down_count++;
                    if (power_off_cycles < POWER_DOWN_CYCLES) begin
                        power_down_bad++;
                        $display("  power-down of %0d cycles at %0t", power_off_cycles, $realtime);
                    end
                end
                powered_before = 1'b1;
            end
            if (PUEN)
                power_off_cycles = 0;

            // One column per group in a state read
            if (SRD && PROG != 16'b0) begin
                state_read_cycles++;
                for (int group = 0; group < 4; group++) begin
                    logic [3:0] columns;
                    columns = PROG[4 * group +: 4];
                    if ($countones(columns) > 1)
                        state_read_bad++;
                end
            end

            // IN_LOW only inside the header window
            if (PROG != 16'b0 && !PGM && !SRD)
                stray_prog++;
            if (PGM && PROG != 16'b0 && (PROG & ~(16'h000F << (4 * A[1:0]))) != 16'b0)
                stray_prog++;
            if (PGM && !pgm_last) begin
                window_checks++;
                if (PROG != 16'b0)
                    window_bad++;
            end
            if (!PGM && pgm_last && prog_last != 16'b0)
                window_bad++;

            // Field port
            if (!BUSY && (RE !== KEY_RE || A !== KEY_A))
                passthrough_bad++;

            pgm_last = PGM;
            puen_last = PUEN;
            prog_last = PROG;
        end else begin
            powered_before = 1'b0;
            pgm_last = 1'b0;
            puen_last = 1'b0;
            prog_last = 16'b0;
            pulse_length = 0;
        end
    end

    // ENROLL_DONE rises
    int done_rises = 0;
    always @(posedge ENROLL_DONE)
        done_rises++;

    // Enrollment helpers
    task automatic pulse_enroll();
        @(posedge CLK);
        #10 ENROLL = 1'b1;
        @(posedge CLK);
        @(posedge CLK);
        #10 ENROLL = 1'b0;
    endtask

    task automatic wait_done(output bit finished, output int cycles);
        finished = 1'b0;
        cycles = 0;
        while (!finished && cycles < TIMEOUT_CYCLES) begin
            @(posedge CLK);
            cycles++;
            #1;
            if (!BUSY && ENROLL_DONE)
                finished = 1'b1;
        end
    endtask

    task automatic enroll(input string name, output bit finished);
        int cycles;
        done_rises = 0;
        pulse_enroll();
        wait_done(finished, cycles);
        check(finished, {name, " finishes"}, $sformatf("%0d cycles, %.1f us", cycles, cycles * 0.1));
    endtask

    task automatic field_read(input int row, input int position, output logic [3:0] data);
        @(posedge CLK);
        #5 KEY_A = 5'(4 * row + position);
        @(posedge CLK);
        #5 KEY_RE = 1'b1;
        @(posedge CLK);
        data = DOUT;
        #5 KEY_RE = 1'b0;
    endtask

    // Read back the key through the field port
    task automatic read_key(output logic [127:0] key);
        logic [3:0] data;
        for (int row = 0; row < 8; row++)
            for (int position = 0; position < 4; position++) begin
                field_read(row, position, data);
                for (int group = 0; group < 4; group++)
                    key[16 * row + 4 * group + position] = data[group];
            end
    endtask

    function automatic logic [127:0] expected_key();
        logic [127:0] key;
        for (int index = 0; index < 128; index++)
            key[index] = array.majority(index);
        return key;
    endfunction

    function automatic logic [255:0] fuse_snapshot();
        logic [255:0] fuses;
        for (int index = 0; index < 128; index++)
            fuses[2 * index +: 2] = 2'(array.fuse[index]);
        return fuses;
    endfunction

    function automatic logic [7:0] rows_with_blown();
        logic [7:0] rows;
        rows = 8'b0;
        for (int index = 0; index < 128; index++)
            if (array.fuse[index] != array.INTACT)
                rows[index / 16] = 1'b1;
        return rows;
    endfunction

    // Reads the sequencer must have made for the power-ups seen
    function automatic bit reads_consistent();
        int state_expected;
        int margin_expected;
        state_expected = 0;
        margin_expected = 0;
        for (int row = 0; row < 8; row++) begin
            state_expected += 4 * array.powerups[row];
            if (array.powerups[row] > 0)
                margin_expected += 4 * ((array.powerups[row] > 5) ? array.powerups[row] - 4 : 1);
        end
        return array.fuse_reads == 32 && array.state_reads == state_expected
               && array.margin_reads == margin_expected;
    endfunction

    function automatic string read_counts();
        return $sformatf("%0d fuse, %0d state, %0d margin reads", array.fuse_reads,
                         array.state_reads, array.margin_reads);
    endfunction

    task automatic restart_array(input int seed);
        RST_N = 1'b0;
        #20 RST_N = 1'b1;
        array.clear_fuses();
        array.clear_log();
        array.draw_biases(seed);
    endtask

    logic [127:0] key;
    logic [127:0] expected;
    logic [255:0] fuses_before;
    logic [7:0]   rows_expected;
    bit           finished;
    int           marginal_two;
    int           marginal_three;
    int           forced_index;
    int           partial_index;
    int           disagreeing;
    string        detail;

    initial begin
        // Reset
        #20 RST_N = 1'b0;
        #20;
        check((^{BUSY, ENROLL_DONE, ERRORS, SKIPPED, RE, A, MARGIN, SRD, PGM, PWSEN, PUEN, PROG}) !== 1'bx
              && PROG == 16'b0 && !PGM && !PWSEN && !PUEN && !BUSY && RE == KEY_RE,
              "reset state", "safe array controls, no X or Z");
        #30 RST_N = 1'b1;

        // First enrollment with a forced retry
        restart_array(SEED);
        forced_index = -1;
        for (int index = 0; index < 128 && forced_index < 0; index++)
            if (array.bias[index] == 20)
                forced_index = index;
        array.bias[forced_index] = 0;
        array.forced_one[forced_index] = 4;
        $display("first enrollment, seed %0d, bit %0d powers up 1 at the first attempt", SEED, forced_index);
        enroll("first enrollment", finished);
        expected = expected_key();
        marginal_two = 0;
        marginal_three = 0;
        for (int index = 0; index < 128; index++) begin
            marginal_two += (array.ones[index] == 2);
            marginal_three += (array.ones[index] == 3);
        end
        check(marginal_two > 0 && marginal_three > 0, "marginal majorities present",
              $sformatf("%0d bits with 2 ones, %0d with 3", marginal_two, marginal_three));
        check(reads_consistent(), "read count on first enrollment", read_counts());
        read_key(key);
        check(finished && key == expected, "read-back equals majority",
              $sformatf("%0d bits differ, %0d bits blown", $countones(key ^ expected), 128 - $countones(expected)));
        check(finished && ERRORS == 8'd0 && SKIPPED == 8'd0, "no errors on first enrollment",
              $sformatf("ERRORS %0d, SKIPPED %b", ERRORS, SKIPPED));
        check(array.powerups[forced_index / 16] >= 6 && array.fuse[forced_index] == array.BLOWN,
              "retry after a bit powered up 1",
              $sformatf("row %0d had %0d power-ups", forced_index / 16, array.powerups[forced_index / 16]));

        // Second enrollment changes nothing
        fuses_before = fuse_snapshot();
        rows_expected = rows_with_blown();
        array.clear_log();
        $display("second enrollment");
        enroll("second enrollment", finished);
        check(fuse_snapshot() == fuses_before && array.pulses == 0 && array.state_reads == 0,
              "second enrollment blows nothing",
              $sformatf("%0d group pulses, %0d state reads", array.pulses, array.state_reads));
        check(SKIPPED == rows_expected && ERRORS == 8'd0, "second enrollment sets SKIPPED",
              $sformatf("SKIPPED %b, expected %b, ERRORS %0d", SKIPPED, rows_expected, ERRORS));

        // Row with a bias of all ones
        restart_array(SEED + 1);
        for (int column = 0; column < 16; column++)
            array.bias[16 * 5 + column] = 1000;
        $display("enrollment with row 5 biased to ones");
        enroll("all-ones row enrollment", finished);
        rows_expected = rows_with_blown();
        check(rows_expected[5] == 1'b0 && ERRORS == 8'd0, "all-ones row left intact",
              $sformatf("rows with blown fuses %b, ERRORS %0d", rows_expected, ERRORS));
        for (int column = 0; column < 16; column++)
            array.bias[16 * 5 + column] = 0;
        fuses_before = fuse_snapshot();
        array.clear_log();
        $display("second enrollment with row 5 now biased to zeros");
        enroll("all-ones row second enrollment", finished);
        check(fuse_snapshot() == fuses_before && array.pulses == 0 && SKIPPED == rows_expected,
              "all-ones row survives second enrollment",
              $sformatf("SKIPPED %b, expected %b, %0d group pulses", SKIPPED, rows_expected, array.pulses));

        // Fuse that stays partly blown
        restart_array(SEED + 2);
        partial_index = -1;
        for (int index = 40; index < 128 && partial_index < 0; index++)
            if (array.bias[index] == 20)
                partial_index = index;
        array.bias[partial_index] = 0;
        array.refuse_full[partial_index] = 1'b1;
        $display("enrollment with bit %0d refusing to blow fully", partial_index);
        enroll("partly blown enrollment", finished);
        field_read(partial_index / 16, partial_index % 4, key[3:0]);

        // Count every bit whose fuse disagrees with its majority, the partly blown one among them
        disagreeing = 0;
        for (int index = 0; index < 128; index++)
            disagreeing += (array.majority(index) == 1) ? (array.fuse[index] != array.INTACT)
                                                        : (array.fuse[index] != array.BLOWN);
        check(ERRORS == 8'(disagreeing) && disagreeing >= 1 && array.fuse[partial_index] == array.PARTLY,
              "partly blown fuse counted in ERRORS",
              $sformatf("ERRORS %0d, %0d bits disagree, row %0d had %0d power-ups", ERRORS, disagreeing,
                        partial_index / 16, array.powerups[partial_index / 16]));
        check(key[(partial_index % 16) / 4] == 1'b0, "partly blown fuse reads 0 in a field read",
              $sformatf("DOUT %b", key[3:0]));
        check(array.powerups[partial_index / 16] == 4 + MAX_ATTEMPTS, "attempts stop at the limit",
              $sformatf("%0d program attempts", array.powerups[partial_index / 16] - 4));

        // ENROLL and KEY_RE while BUSY
        restart_array(SEED + 3);
        $display("enrollment with ENROLL and KEY_RE toggled while busy");
        done_rises = 0;
        pulse_enroll();
        fork
            begin
                bit stop;
                stop = 1'b0;
                for (int toggle = 0; toggle < 40 && !stop; toggle++) begin
                    repeat (37) @(posedge CLK);
                    #20;
                    stop = !BUSY;
                    if (!stop) begin
                        ENROLL = 1'b1;
                        KEY_RE = 1'b1;
                        KEY_A = KEY_A + 5'd3;
                        #40 KEY_RE = 1'b0;
                        @(posedge CLK);
                        #20 ENROLL = 1'b0;
                    end
                end
            end
            begin
                int cycles;
                wait_done(finished, cycles);
                detail = $sformatf("%0d cycles", cycles);
            end
        join
        repeat (5) @(posedge CLK);
        check(finished && done_rises == 1 && reads_consistent() && !BUSY,
              "ENROLL and KEY_RE ignored while busy",
              $sformatf("%s, ENROLL_DONE rose %0d times, %s", detail, done_rises, read_counts()));
        check(ERRORS == 8'd0 && fuse_snapshot() != '0, "enrollment after ignored requests",
              $sformatf("ERRORS %0d", ERRORS));

        // Protocol monitors over every run
        check(pulse_count > 0 && pulse_bad == 0, "pulse length 20 cycles",
              $sformatf("%0d pulses, %0d wrong", pulse_count, pulse_bad));
        check(power_down_count > 0 && power_down_bad == 0, "power-down at least 2 cycles",
              $sformatf("%0d power-downs, %0d short", power_down_count, power_down_bad));
        check(state_read_cycles > 0 && state_read_bad == 0, "one column per group in a state read",
              $sformatf("%0d cycles, %0d with two columns", state_read_cycles, state_read_bad));
        check(stray_prog == 0, "PROG only under PGM or in a state read",
              $sformatf("%0d stray cycles", stray_prog));
        check(window_checks > 0 && window_bad == 0, "IN_LOW inside the header window",
              $sformatf("%0d windows, %0d wrong", window_checks, window_bad));
        check(passthrough_bad == 0, "field port passed through when idle",
              $sformatf("%0d mismatching cycles", passthrough_bad));
        check(array.total_violations == 0, "stand-in protocol",
              $sformatf("%0d violations", array.total_violations));

        $display("tb_awakey_enroll: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
