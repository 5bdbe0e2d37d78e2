// Enrollment sequencer bench around the array model

`timescale 1ns/1ps

module tb_sequencer;

    localparam int LAST_CYCLE = 40000;

    logic CLK = 1'b0;

    always #50 CLK = ~CLK;

    sequencer_die #(.SEED(1), .NAME("random_a"))  random_a (.CLK);
    sequencer_die #(.SEED(2), .NAME("random_b"))  random_b (.CLK);
    sequencer_die #(.SEED(3), .NAME("flipping"))  flipping (.CLK);
    sequencer_die #(.SEED(4), .NAME("partial"))   partial (.CLK);
    sequencer_die #(.SEED(5), .NAME("all_ones"))  all_ones (.CLK);
    sequencer_die #(.SEED(6), .NAME("busy"))      busy (.CLK);
    sequencer_die #(.SEED(7), .NAME("reset"))     reset (.CLK);
    sequencer_die #(.SEED(8), .NAME("mismatch"))  mismatch (.CLK);

    // Random dies, then a second enrollment that must change nothing
    task automatic random_die_a();
        logic [127:0] fuses;
        logic [7:0]   rows;
        random_a.draw_die(101);
        random_a.reset_die();
        random_a.enroll("first enrollment");
        random_a.check_key("read-back equals the cells' majority");
        random_a.check(random_a.ERRORS == 8'd0 && random_a.SKIPPED == 8'd0, "no errors",
                       $sformatf("ERRORS %0d SKIPPED %b", random_a.ERRORS, random_a.SKIPPED));
        fuses = random_a.fuse_map();
        rows = random_a.rows_with_blown();
        random_a.enroll("second enrollment");
        random_a.check(random_a.fuse_map() === fuses && random_a.total_powerups() == 0,
                       "second enrollment blows nothing",
                       $sformatf("%0d power-ups", random_a.total_powerups()));
        random_a.check(random_a.SKIPPED === rows && rows != 8'b0, "second enrollment skips enrolled rows",
                       $sformatf("SKIPPED %b, rows with a blown fuse %b", random_a.SKIPPED, rows));
        random_a.check_key("key unchanged after the second enrollment");
    endtask

    task automatic random_die_b();
        random_b.draw_die(202);
        random_b.reset_die();
        random_b.enroll("enrollment");
        random_b.check_key("read-back equals the cells' majority");
        random_b.check(random_b.ERRORS == 8'(random_b.errors_expected), "ERRORS counts the cells' disagreements",
                       $sformatf("ERRORS %0d", random_b.ERRORS));
    endtask

    // The model's own mismatch draw, with its power-up noise off
    task automatic mismatch_die();
        mismatch.keep_model_offsets(808);
        mismatch.reset_die();
        mismatch.enroll("enrollment of the model's mismatch draw");
        mismatch.check_key("read-back equals the cells' majority");
        mismatch.check(mismatch.ERRORS == 8'd0 && mismatch.SKIPPED == 8'd0 && mismatch.rows_with_blown() == 8'hFF,
                       "every row enrolled without errors",
                       $sformatf("ERRORS %0d SKIPPED %b, rows with a blown fuse %b", mismatch.ERRORS,
                                 mismatch.SKIPPED, mismatch.rows_with_blown()));
    endtask

    // A bit that flips between power-ups: majority 0, then 1 at the first two attempts
    task automatic flipping_die();
        int late;
        int early;
        int kept;
        late = 16 * 2 + 5;
        early = 16 * 2 + 9;
        kept = 16 * 2 + 14;
        flipping.draw_die(303);
        flipping.set_script(late, 7, 7'b0111000);
        flipping.set_script(early, 6, 6'b000011);
        flipping.set_script(kept, 6, 6'b000111);
        flipping.reset_die();
        flipping.enroll("enrollment with flipping bits");
        flipping.check(flipping.pulsed_at[late] == 7 && !flipping.fuse_intact(late),
                       "bit that reads 1 at two attempts is pulsed at the third",
                       $sformatf("pulsed at power-up %0d of %0d", flipping.pulsed_at[late], flipping.powerups[2]));
        flipping.check(flipping.pulsed_at[early] == 5 && !flipping.fuse_intact(early) && flipping.fuse_intact(kept),
                       "two ones blown at the first attempt, three ones kept",
                       $sformatf("pulsed at power-up %0d, fuses %0.0f and %0.0f ohm", flipping.pulsed_at[early],
                                 flipping.array.fuse_ohm[early], flipping.array.fuse_ohm[kept]));
        flipping.check_key("read-back equals the cells' majority");
        flipping.check(flipping.ERRORS == 8'd0, "no errors", $sformatf("ERRORS %0d", flipping.ERRORS));
    endtask

    // A fuse that stops at 3 kohm is retried to the limit and counted
    task automatic partial_die();
        int index;
        index = 16 * 3 + 6;
        partial.draw_die(404);
        partial.set_script(index, 16, 16'h0000);
        partial.make_partial_fuse(index);
        partial.reset_die();
        partial.enroll("enrollment with a fuse that stops at 3 kohm");
        partial.check(partial.error_bits[index] && partial.ERRORS >= 8'd1 && partial.ERRORS == 8'(partial.errors_expected),
                      "partly blown fuse counted in ERRORS",
                      $sformatf("ERRORS %0d, expected %0d", partial.ERRORS, partial.errors_expected));
        partial.check(partial.powerups[3] == 4 + 8, "attempts stop at eight",
                      $sformatf("row 3 powered up %0d times", partial.powerups[3]));
        partial.check_key("read-back equals the cells' majority");
    endtask

    // A row enrolled with all ones, then a second ENROLL once its cells power up to 0
    task automatic all_ones_die();
        logic [127:0] fuses;
        logic [7:0]   rows;
        all_ones.draw_die(505);
        for (int column = 0; column < 16; column++)
            all_ones.set_script(16 * 5 + column, 16, 16'hFFFF);
        all_ones.reset_die();
        all_ones.enroll("enrollment with row 5 at all ones");
        rows = all_ones.rows_with_blown();
        all_ones.check(rows[5] == 1'b0 && all_ones.ERRORS == 8'd0, "row 5 left intact",
                       $sformatf("rows with a blown fuse %b, ERRORS %0d", rows, all_ones.ERRORS));
        for (int column = 0; column < 16; column++)
            all_ones.set_script(16 * 5 + column, 16, 16'h0000);
        fuses = all_ones.fuse_map();
        all_ones.enroll("second enrollment with row 5 at all zeros");
        all_ones.check(all_ones.fuse_map() === fuses && all_ones.total_powerups() == 0
                       && all_ones.SKIPPED === rows,
                       "row 5 survives the second enrollment",
                       $sformatf("SKIPPED %b, expected %b, %0d power-ups", all_ones.SKIPPED, rows,
                                 all_ones.total_powerups()));
    endtask

    // ENROLL and the field port toggled while BUSY
    task automatic busy_die();
        int toggles;
        int leaks;
        logic       re_before;
        logic [4:0] a_before;
        busy.draw_die(606);
        busy.reset_die();
        toggles = 0;
        leaks = 0;
        fork
            busy.enroll("enrollment with ENROLL and KEY_RE toggled");
            begin
                repeat (10) @(posedge CLK);
                while (busy.BUSY) begin
                    repeat (37) @(posedge CLK);
                    #20;
                    if (busy.BUSY) begin
                        re_before = busy.RE;
                        a_before = busy.A;
                        toggles++;
                        busy.ENROLL = 1'b1;
                        busy.KEY_RE = 1'b1;
                        busy.KEY_A = busy.KEY_A + 5'd3;
                        #1;
                        leaks += (busy.RE !== re_before || busy.A !== a_before);
                        #39 busy.KEY_RE = 1'b0;
                        @(posedge CLK);
                        #20 busy.ENROLL = 1'b0;
                    end
                end
            end
        join
        busy.check(toggles > 10 && busy.done_rises == 1 && busy.enrollments == 1,
                   "ENROLL ignored while busy",
                   $sformatf("%0d toggles, ENROLL_DONE rose %0d times", toggles, busy.done_rises));
        busy.check(toggles > 10 && leaks == 0, "KEY_RE and KEY_A not passed to the array while busy",
                   $sformatf("%0d of %0d toggles reached RE or A", leaks, toggles));
        busy.check_key("read-back equals the cells' majority");
    endtask

    // RST_N in the middle of a program pulse, then a whole enrollment
    task automatic reset_die_mid_pulse();
        int cycles;
        reset.draw_die(707);
        reset.reset_die();
        fork
            reset.enroll("enrollment cut by RST_N");
            begin
                cycles = 0;
                while (!(reset.PGM && reset.PROG != 16'b0) && cycles < 40000) begin
                    @(negedge CLK);
                    cycles++;
                end
                repeat (4) @(posedge CLK);
                #37 reset.RST_N = 1'b0;
            end
        join_any
        disable fork;
        reset.check(cycles < 40000, "RST_N fell during a pulse", $sformatf("after %0d cycles", cycles));
        repeat (2) @(posedge CLK);
        reset.check(reset.rows_with_blown() == 8'b0, "cut pulse blew nothing",
                    $sformatf("rows with a blown fuse %b", reset.rows_with_blown()));
        reset.RST_N = 1'b1;
        reset.enroll("enrollment after the reset");
        reset.check_key("read-back equals the cells' majority");
        reset.check(reset.ERRORS == 8'd0 && reset.SKIPPED == 8'd0, "no errors",
                    $sformatf("ERRORS %0d SKIPPED %b", reset.ERRORS, reset.SKIPPED));
    endtask

    function automatic int total_checks();
        return random_a.checks + random_b.checks + flipping.checks + partial.checks + all_ones.checks
               + busy.checks + reset.checks + mismatch.checks;
    endfunction

    function automatic int total_failures();
        return random_a.failures + random_b.failures + flipping.failures + partial.failures
               + all_ones.failures + busy.failures + reset.failures + mismatch.failures;
    endfunction

    // Stop a bench that hangs, counting the hang as one more failure
    initial begin
        repeat (LAST_CYCLE) @(posedge CLK);
        $display("FAIL bench: still running after %0d cycles", LAST_CYCLE);
        $display("sequencer_bench: %0d checks, %0d failures", total_checks() + 1, total_failures() + 1);
        $finish;
    end

    int two_ones;
    int three_ones;
    int flips;
    int late_blows;
    int retries;

    initial begin
        fork
            random_die_a();
            random_die_b();
            flipping_die();
            partial_die();
            all_ones_die();
            busy_die();
            reset_die_mid_pulse();
            mismatch_die();
        join

        // Check the majority and retry cases were reached
        two_ones = random_a.two_ones + random_b.two_ones + flipping.two_ones;
        three_ones = random_a.three_ones + random_b.three_ones + flipping.three_ones;
        flips = random_a.flips + random_b.flips + flipping.flips;
        late_blows = random_a.late_blows + random_b.late_blows + flipping.late_blows;
        retries = random_a.retries + random_b.retries + flipping.retries;
        random_a.check(two_ones > 0 && three_ones > 0, "bits with two and with three ones",
                       $sformatf("%0d with two, %0d with three", two_ones, three_ones));
        random_a.check(flips > 0 && late_blows > 0 && retries > 0, "retries after a bit flipped",
                       $sformatf("%0d flips, %0d blown later, %0d retries", flips, late_blows, retries));

        $display("sequencer_bench: %0d checks, %0d failures", total_checks(), total_failures());
        $finish;
    end

endmodule
