// Sequencer bench die

`timescale 1ns/1ps

module sequencer_die #(
    parameter int    SEED = 1,
    parameter string NAME = "die"
) (
    input logic CLK
);

    localparam realtime CLOCK_NS        = 100.0;
    localparam realtime PULSE_NS        = 2000.0;
    localparam realtime POWER_DOWN_NS   = 200.0;
    localparam int      POWER_UPS       = 5;
    localparam int      MAJORITY        = 3;
    localparam int      MAX_ATTEMPTS    = 8;
    localparam int      TIMEOUT_CYCLES  = 40000;
    localparam int      MESSAGE_LIMIT   = 40;
    localparam real     INTACT_MAX_OHM  = 1000.0;
    localparam real     PARTIAL_OHM     = 3000.0;

    // A margin read sees a fuse above this as blown. It lies between the partly blown 3 kohm and the blown 5 kohm.
    localparam real     MARGIN_TRIP_OHM = 4000.0;

    logic        RST_N = 1'b0;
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

    awakey_enroll sequencer (.*);

    awakey_model #(.SEED(SEED)) array (.RE, .A, .MARGIN, .SRD, .PGM, .PWSEN, .PUEN, .PROG, .DOUT, .DONE);

    // Checks and failures
    int checks = 0;
    int failures = 0;
    int messages = 0;

    task automatic fail(input string what);
        failures++;
        if (messages < MESSAGE_LIMIT)
            $display("FAIL %s: %s at %0.1f ns", NAME, what, $realtime);
        else if (messages == MESSAGE_LIMIT)
            $display("FAIL %s: further failures not printed", NAME);
        messages++;
    endtask

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (ok)
            $display("PASS %s: %s (%s)", NAME, name, detail);
        else
            fail($sformatf("%s (%s)", name, detail));
    endtask

    // Cells of the die
    // The model's own noise is off: the die draws every power-up itself and writes it as an offset, so the
    // checker knows each cell's state from the model's offsets without looking at DOUT.
    int  draw_seed;
    real one_chance [128];
    int  script_length [128];
    logic [15:0] script_states [128];

    // Wait a step first, so that the model's own start-up draws cannot overwrite the die's
    task automatic clear_die(input int seed);
        #1;
        draw_seed = seed;
        array.noise_mv = 0.0;
        for (int index = 0; index < 128; index++) begin
            script_length[index] = 0;
            array.fuse_ohm[index] = 20.0;
            array.stop_ohm[index] = 0.0;
        end
    endtask

    task automatic draw_die(input int seed);
        int kind;
        clear_die(seed);
        for (int index = 0; index < 128; index++) begin
            kind = $dist_uniform(draw_seed, 0, 99);
            if (kind < 40)
                one_chance[index] = 0.02;
            else if (kind < 80)
                one_chance[index] = 0.98;
            else
                one_chance[index] = $dist_uniform(draw_seed, 30, 70) / 100.0;
            array.offset_mv[index] = (one_chance[index] > 0.5) ? 10.0 : -10.0;
        end
    endtask

    // Keep the model's own mismatch offsets, so that every cell powers up the same way each time.
    // An offset within 1 mV of zero is moved out to 1 mV, because the model adds a systematic offset
    // of its own that could otherwise turn the cell the other way.
    task automatic keep_model_offsets(input int seed);
        clear_die(seed);
        for (int index = 0; index < 128; index++) begin
            one_chance[index] = -1.0;
            if (array.offset_mv[index] >= 0.0 && array.offset_mv[index] < 1.0)
                array.offset_mv[index] = 1.0;
            else if (array.offset_mv[index] < 0.0 && array.offset_mv[index] > -1.0)
                array.offset_mv[index] = -1.0;
        end
    endtask

    // States of a row about to power up, drawn as PUEN rises a clock ahead of PWSEN
    task automatic draw_row(input int row);
        bit  one;
        real size;
        for (int index = 16 * row; index < 16 * row + 16; index++) begin
            if (one_chance[index] < 0.0 && script_length[index] == 0)
                continue;
            if (script_length[index] > 0) begin
                one = script_states[index][0];
                script_states[index] = script_states[index] >> 1;
                script_length[index]--;
            end else begin
                one = $dist_uniform(draw_seed, 0, 9999) < int'(one_chance[index] * 10000.0);
            end
            size = 5.0 + $dist_uniform(draw_seed, 0, 200) / 10.0;
            array.offset_mv[index] = one ? size : -size;
        end
    endtask

    // Scripted states of the cell's next power-ups, first power-up in bit 0
    task automatic set_script(input int index, input int length, input logic [15:0] states);
        script_length[index] = length;
        script_states[index] = states;
    endtask

    task automatic make_partial_fuse(input int index);
        array.stop_ohm[index] = PARTIAL_OHM;
    endtask

    always @(posedge PUEN) begin
        #1;
        if (RST_N)
            draw_row(A[4:2]);
    end

    function automatic bit cell_one(input int index);
        return array.offset_mv[index] > 0.0;
    endfunction

    function automatic bit fuse_intact(input int index);
        return array.fuse_ohm[index] <= INTACT_MAX_OHM;
    endfunction

    function automatic bit margin_one(input int index);
        return array.fuse_ohm[index] < MARGIN_TRIP_OHM;
    endfunction

    // Scoreboard of one enrollment
    int       powered_row;
    int       current_row;
    realtime  clock_edge_time;
    int       powerups [8];
    int       pulses [8];
    int       ones [128];
    bit       state_now [128];
    bit       read_now [128];
    bit       confirmed [128];
    bit       margin_bits [128];
    bit       pulsed [128];
    int       pulsed_at [128];
    bit       flipped [128];
    bit       error_bits [128];
    bit [7:0] guard_blown;
    bit [3:0] words_read;
    bit [3:0] margin_words;
    int       guard_reads;
    int       state_reads;
    int       margin_reads;
    bit       sampling;
    bit       tracking;
    int       errors_expected;
    logic [15:0] prog_active;

    // Coverage over the whole run
    int flips = 0;
    int late_blows = 0;
    int retries = 0;
    int two_ones = 0;
    int three_ones = 0;
    int enrollments = 0;
    int done_rises = 0;

    // Majority key of the last enrollment that sampled
    logic [127:0] enrolled_key = '1;

    function automatic bit majority(input int index);
        return ones[index] >= MAJORITY;
    endfunction

    function automatic bit to_blow(input int index);
        return !majority(index);
    endfunction

    function automatic bit row_remaining(input int row);
        for (int column = 0; column < 16; column++)
            if (to_blow(16 * row + column) && !confirmed[16 * row + column])
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit row_has_blow(input int row);
        for (int column = 0; column < 16; column++)
            if (to_blow(16 * row + column))
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic logic [15:0] expected_pulse(input int row, input int group);
        logic [15:0] columns;
        columns = '0;
        for (int position = 0; position < 4; position++) begin
            int index;
            index = 16 * row + 4 * group + position;
            columns[4 * group + position] = to_blow(index) && !read_now[index] && !confirmed[index];
        end
        return columns;
    endfunction

    task automatic clear_scoreboard();
        powered_row = -1;
        current_row = -1;
        words_read = '0;
        margin_words = '0;
        guard_reads = 0;
        state_reads = 0;
        margin_reads = 0;
        sampling = 1'b0;
        errors_expected = 0;
        prog_active = '0;
        for (int row = 0; row < 8; row++) begin
            powerups[row] = 0;
            pulses[row] = 0;
        end
        for (int index = 0; index < 128; index++) begin
            ones[index] = 0;
            state_now[index] = 1'b1;
            read_now[index] = 1'b1;
            confirmed[index] = 1'b0;
            margin_bits[index] = 1'b1;
            pulsed[index] = 1'b0;
            pulsed_at[index] = 0;
            flipped[index] = 1'b0;
            error_bits[index] = 1'b0;
        end
        guard_blown = '0;
        for (int index = 0; index < 128; index++)
            if (!fuse_intact(index))
                guard_blown[index / 16] = 1'b1;
    endtask

    initial begin
        clock_edge_time = 0.0;
        tracking = 1'b0;
        powered_row = -1;
        current_row = -1;
    end

    always @(posedge CLK)
        clock_edge_time = $realtime;

    // Close a row once the next row starts or the enrollment ends
    task automatic finish_row(input int row);
        int attempts;
        int disagree;
        attempts = powerups[row] - (POWER_UPS - 1);
        if (powerups[row] < POWER_UPS)
            fail($sformatf("row %0d left after %0d power-ups", row, powerups[row]));
        if (margin_words != 4'hF)
            fail($sformatf("row %0d left without a margin read of every word", row));
        if (!row_has_blow(row) && powerups[row] != POWER_UPS)
            fail($sformatf("row %0d has nothing to blow but powered up %0d times", row, powerups[row]));
        if (row_remaining(row) && attempts != MAX_ATTEMPTS)
            fail($sformatf("row %0d left with unconfirmed bits after %0d attempts", row, attempts));
        if (attempts > MAX_ATTEMPTS)
            fail($sformatf("row %0d took %0d attempts", row, attempts));

        disagree = 0;
        for (int column = 0; column < 16; column++) begin
            int index;
            index = 16 * row + column;
            if (margin_bits[index] != majority(index)) begin
                disagree++;
                error_bits[index] = 1'b1;
            end
            if (majority(index) && !fuse_intact(index))
                fail($sformatf("bit %0d has a majority of 1 and a blown fuse", index));
            two_ones += (ones[index] == 2);
            three_ones += (ones[index] == 3);
            enrolled_key[index] = majority(index);
        end
        errors_expected += disagree;
        if (attempts > 1)
            retries += attempts - 1;
    endtask

    // Enrollment start and end
    always @(posedge BUSY) begin
        if (RST_N) begin
            clear_scoreboard();
            tracking = 1'b1;
        end
    end

    always @(negedge BUSY) begin
        #1;
        if (RST_N && tracking) begin
            tracking = 1'b0;
            enrollments++;
            if (guard_reads != 32)
                fail($sformatf("guard made %0d fuse reads", guard_reads));
            if (guard_blown != 8'b0) begin
                if (sampling)
                    fail("rows were sampled although the guard found a blown fuse");
                if (SKIPPED !== guard_blown || ERRORS !== 8'd0)
                    fail($sformatf("SKIPPED %b ERRORS %0d, expected %b and 0", SKIPPED, ERRORS, guard_blown));
            end else begin
                if (current_row != 7)
                    fail($sformatf("enrollment ended at row %0d", current_row));
                else
                    finish_row(current_row);
                if (SKIPPED !== 8'b0)
                    fail($sformatf("SKIPPED %b with no blown fuse in the guard", SKIPPED));
                if (ERRORS !== 8'((errors_expected > 255) ? 255 : errors_expected))
                    fail($sformatf("ERRORS %0d, expected %0d", ERRORS, errors_expected));
            end
            if (ENROLL_DONE !== 1'b1)
                fail("ENROLL_DONE low after the enrollment");
            if (PROG !== 16'b0 || PGM !== 1'b0 || PWSEN !== 1'b0 || PUEN !== 1'b0 || SRD !== 1'b0)
                fail("array not idle after the enrollment");
        end
    end

    always @(posedge ENROLL_DONE)
        done_rises++;

    // Reads while busy, judged on the cells and fuses as RE rises
    always @(posedge RE) begin
        if (RST_N && BUSY && tracking) begin
            int row;
            int word;
            row = A[4:2];
            word = A[1:0];
            if ($realtime - clock_edge_time > 1.0)
                fail("RE rose away from a clock edge");
            if (SRD) begin
                if (powered_row != row || !PUEN || PGM || MARGIN)
                    fail($sformatf("state read of row %0d without its power and pull-ups", row));
                if (PROG !== (16'h1111 << word))
                    fail($sformatf("state read of word %0d with PROG %h", word, PROG));
                if (words_read[word])
                    fail($sformatf("word %0d state-read twice in one power-up", word));
                for (int group = 0; group < 4; group++) begin
                    int index;
                    index = 16 * row + 4 * group + word;
                    read_now[index] = state_now[index] && margin_one(index);
                    if (powerups[row] <= POWER_UPS)
                        ones[index] += state_now[index];
                end
                words_read[word] = 1'b1;
                state_reads++;
            end else if (MARGIN) begin
                if (powered_row >= 0 || PUEN || PGM || PROG != 16'b0)
                    fail("margin read with a row powered or IN_LOW low");
                if (row != current_row || powerups[row] < POWER_UPS || !sampling)
                    fail($sformatf("margin read of row %0d before its sampling ended", row));
                for (int group = 0; group < 4; group++) begin
                    int index;
                    index = 16 * row + 4 * group + word;
                    margin_bits[index] = margin_one(index);
                    if (!margin_bits[index] && to_blow(index))
                        confirmed[index] = 1'b1;
                end
                margin_words[word] = 1'b1;
                margin_reads++;
            end else begin
                if (powered_row >= 0 || PUEN || PGM || PROG != 16'b0)
                    fail("fuse read with a row powered or IN_LOW low");
                if (sampling)
                    fail("field read after sampling began");
                guard_reads++;
            end
        end
    end

    always @(negedge RE) begin
        if (RST_N && BUSY && tracking && $realtime - clock_edge_time > 1.0)
            fail("RE fell away from a clock edge");
    end

    // Power and program pins, sampled mid-cycle
    logic        pwsen_last = 1'b0;
    logic        puen_last = 1'b0;
    logic        pgm_last = 1'b0;
    logic [4:0]  program_address;
    int          header_cycles;
    int          pulse_cycles;
    int          off_cycles = 1000;

    task automatic power_up();
        int row;
        row = A[4:2];
        if (!BUSY)
            fail("PWSEN raised while idle");
        if (!puen_last)
            fail("PWSEN raised less than a clock after PUEN");
        if (off_cycles * CLOCK_NS < POWER_DOWN_NS)
            fail($sformatf("row powered %0d clocks after its power-down", off_cycles));
        if (guard_reads != 32)
            fail("row powered before the guard read every word");
        if (guard_blown != 8'b0)
            fail("row powered although the guard found a blown fuse");

        if (row != current_row) begin
            if (current_row >= 0)
                finish_row(current_row);
            if (row != current_row + 1)
                fail($sformatf("row %0d follows row %0d", row, current_row));
            current_row = row;
            margin_words = '0;
        end else if (powerups[row] >= POWER_UPS) begin
            if (margin_words != 4'hF)
                fail($sformatf("row %0d retried before a margin read of every word", row));
            if (!row_remaining(row))
                fail($sformatf("row %0d retried with every bit confirmed", row));
            if (powerups[row] - (POWER_UPS - 1) >= MAX_ATTEMPTS)
                fail($sformatf("row %0d retried after %0d attempts", row, MAX_ATTEMPTS));
            margin_words = '0;
        end else if (margin_words != 4'b0) begin
            fail($sformatf("margin read between sampling power-ups of row %0d", row));
        end

        sampling = 1'b1;
        powerups[row]++;
        powered_row = row;
        words_read = '0;
        for (int column = 0; column < 16; column++) begin
            state_now[16 * row + column] = cell_one(16 * row + column);
            pulsed[16 * row + column] = 1'b0;
        end
    endtask

    // Every bit to blow that read 0 in an attempt must have had its pulse
    task automatic power_down();
        if (words_read != 4'hF)
            fail($sformatf("row %0d powered down without a state read of every word", powered_row));
        if (powerups[powered_row] >= POWER_UPS)
            for (int column = 0; column < 16; column++) begin
                int index;
                index = 16 * powered_row + column;
                if (to_blow(index) && !confirmed[index] && !read_now[index] && !pulsed[index])
                    fail($sformatf("bit %0d read 0 in an attempt and was not pulsed", index));
                if (to_blow(index) && !confirmed[index] && read_now[index]) begin
                    flips += !flipped[index];
                    flipped[index] = 1'b1;
                end
            end
        powered_row = -1;
    endtask

    task automatic header_on();
        header_cycles = 0;
        program_address = A;
        if (powered_row < 0 || !PUEN || A[4:2] != powered_row)
            fail("header on outside the powered row or without pull-ups");
        else if (powerups[powered_row] < POWER_UPS)
            fail($sformatf("row %0d programmed before its majority was known", powered_row));
        if (words_read != 4'hF)
            fail("header on before a state read of every word in this power-up");
        if (PROG != 16'b0)
            fail("IN_LOW low as the header turned on");
    endtask

    task automatic pulse_start();
        logic [15:0] expected;
        expected = expected_pulse(powered_row, program_address[1:0]);
        if (PROG !== expected)
            fail($sformatf("row %0d group %0d pulsed %h, expected %h", powered_row,
                           program_address[1:0], PROG, expected));
        pulse_cycles = 1;
        prog_active = PROG;
        pulses[powered_row]++;
        for (int column = 0; column < 16; column++)
            if (PROG[column]) begin
                pulsed[16 * powered_row + column] = 1'b1;
                pulsed_at[16 * powered_row + column] = powerups[powered_row];
                late_blows += flipped[16 * powered_row + column];
                flipped[16 * powered_row + column] = 1'b0;
            end
    endtask

    always @(negedge CLK) begin
        if (RST_N && tracking) begin
            if (PWSEN && !pwsen_last)
                power_up();
            if (!PWSEN && pwsen_last && powered_row >= 0)
                power_down();
            if (PWSEN && A[4:2] != powered_row)
                fail("row address changed while the row was powered");
            if (PWSEN && !PUEN)
                fail("PUEN fell before PWSEN");
            off_cycles = PWSEN ? 0 : off_cycles + 1;

            if (PGM && !pgm_last)
                header_on();
            else if (PGM)
                header_cycles++;
            if (PGM && A != program_address)
                fail("address changed inside a program window");
            if (PROG != 16'b0 && !PGM && !SRD)
                fail($sformatf("PROG %h outside a state read or a program window", PROG));
            if (PGM && PROG != 16'b0 && prog_active == 16'b0) begin
                if (header_cycles < 1)
                    fail("IN_LOW low less than a clock after the header");
                if (powered_row >= 0)
                    pulse_start();
            end else if (PROG != 16'b0 && prog_active != 16'b0) begin
                if (PROG != prog_active)
                    fail("PROG changed during a pulse");
                pulse_cycles++;
            end else if (prog_active != 16'b0) begin
                if (pulse_cycles * CLOCK_NS < PULSE_NS || pulse_cycles * CLOCK_NS > PULSE_NS + CLOCK_NS)
                    fail($sformatf("pulse of %0d clocks", pulse_cycles));
                if (!PGM)
                    fail("header off with IN_LOW still low the clock before");
                prog_active = '0;
            end
        end
        pwsen_last = RST_N && PWSEN;
        puen_last = RST_N && PUEN;
        pgm_last = RST_N && PGM;
    end

    // Safe array within one clock of reset
    function automatic bit array_safe();
        return PROG === 16'b0 && PGM === 1'b0 && PWSEN === 1'b0 && PUEN === 1'b0 && SRD === 1'b0
               && MARGIN === 1'b0 && BUSY === 1'b0 && RE === KEY_RE && A === KEY_A;
    endfunction

    function automatic string array_pins();
        return $sformatf("PROG %h PGM %b PWSEN %b PUEN %b SRD %b MARGIN %b BUSY %b",
                         PROG, PGM, PWSEN, PUEN, SRD, MARGIN, BUSY);
    endfunction

    int resets = 0;

    always @(negedge RST_N) begin
        tracking = 1'b0;
        prog_active = '0;
        powered_row = -1;
        off_cycles = 0;
        #(CLOCK_NS);
        resets++;
        check(array_safe(), "array safe a clock after RST_N fell", array_pins());
    end

    // Known outputs and the field port
    always @(negedge CLK) begin
        if (RST_N) begin
            if ((^{BUSY, ENROLL_DONE, ERRORS, SKIPPED, RE, A, MARGIN, SRD, PGM, PWSEN, PUEN, PROG}) === 1'bx)
                fail("unknown output");
            if (!BUSY && (RE !== KEY_RE || A !== KEY_A))
                fail("field port not passed through while idle");
            if (!BUSY && (PROG != 16'b0 || PGM || PWSEN || PUEN || SRD || MARGIN))
                fail("array driven while idle");
        end
    end

    // Stimulus
    task automatic reset_die();
        RST_N = 1'b0;
        repeat (2) @(posedge CLK);
        #20 RST_N = 1'b1;
    endtask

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

    task automatic enroll(input string what);
        bit finished;
        int cycles;
        int rises;
        rises = done_rises;
        $display("%s: %s", NAME, what);
        pulse_enroll();
        wait_done(finished, cycles);
        check(finished && done_rises == rises + 1, {what, " finishes"},
              $sformatf("%0d cycles, ERRORS %0d, SKIPPED %b", cycles, ERRORS, SKIPPED));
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

    task automatic read_key(output logic [127:0] key);
        logic [3:0] data;
        for (int row = 0; row < 8; row++)
            for (int position = 0; position < 4; position++) begin
                field_read(row, position, data);
                for (int group = 0; group < 4; group++)
                    key[16 * row + 4 * group + position] = data[group];
            end
    endtask

    // Bits counted in ERRORS are left out, since a partly blown fuse may read either way in the field
    task automatic check_key(input string what);
        logic [127:0] key;
        logic [127:0] counted;
        read_key(key);
        for (int index = 0; index < 128; index++)
            counted[index] = error_bits[index];
        check((key & ~counted) === (enrolled_key & ~counted), what,
              $sformatf("%0d bits differ, %0d bits blown, %0d counted in ERRORS",
                        $countones((key ^ enrolled_key) & ~counted), 128 - $countones(enrolled_key),
                        $countones(counted)));
    endtask

    function automatic logic [7:0] rows_with_blown();
        logic [7:0] rows;
        rows = '0;
        for (int index = 0; index < 128; index++)
            if (!fuse_intact(index))
                rows[index / 16] = 1'b1;
        return rows;
    endfunction

    function automatic logic [127:0] fuse_map();
        logic [127:0] map;
        for (int index = 0; index < 128; index++)
            map[index] = fuse_intact(index);
        return map;
    endfunction

    function automatic int total_powerups();
        int total;
        total = 0;
        for (int row = 0; row < 8; row++)
            total += powerups[row];
        return total;
    endfunction

    function automatic int total_pulses();
        int total;
        total = 0;
        for (int row = 0; row < 8; row++)
            total += pulses[row];
        return total;
    endfunction

endmodule
