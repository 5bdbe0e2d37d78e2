// Awakey enrollment sequencer

module awakey_enroll #(
    parameter int SETTLE_CYCLES     = 2,
    parameter int POWER_DOWN_CYCLES = 2,
    parameter int PULSE_CYCLES      = 20,
    parameter int POWER_UPS         = 5,
    parameter int MAJORITY          = 3,
    parameter int MAX_ATTEMPTS      = 8
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        ENROLL,
    output logic        BUSY,
    output logic        ENROLL_DONE,
    output logic [7:0]  ERRORS,
    output logic [7:0]  SKIPPED,
    input  logic        KEY_RE,
    input  logic [4:0]  KEY_A,
    output logic        RE,
    output logic [4:0]  A,
    output logic        MARGIN,
    output logic        SRD,
    output logic        PGM,
    output logic        PWSEN,
    output logic        PUEN,
    output logic [15:0] PROG,
    input  logic [3:0]  DOUT,
    input  logic        DONE
);

    localparam int TIMER_MAX    = (PULSE_CYCLES > SETTLE_CYCLES)
                                  ? ((PULSE_CYCLES > POWER_DOWN_CYCLES) ? PULSE_CYCLES : POWER_DOWN_CYCLES)
                                  : ((SETTLE_CYCLES > POWER_DOWN_CYCLES) ? SETTLE_CYCLES : POWER_DOWN_CYCLES);
    localparam int TIMER_WIDTH  = $clog2(TIMER_MAX + 1);
    localparam int COUNT_WIDTH  = $clog2(POWER_UPS + 1);
    localparam int PASS_WIDTH   = $clog2(POWER_UPS + 1);
    localparam int ATTEMPT_WIDTH = $clog2(MAX_ATTEMPTS + 1);

    typedef enum logic [3:0] {
        IDLE,
        READ_ADDRESS,
        READ_STROBE,
        READ_DONE,
        READ_RESTORE,
        POWER_HOLD,
        POWER_SETTLE,
        POWER_RELEASE,
        POWER_WAIT,
        PROGRAM_HEADER,
        PROGRAM_PULSE,
        PROGRAM_RELEASE,
        PROGRAM_OFF
    } state_t;

    typedef enum logic [1:0] {
        GUARD,
        SAMPLE,
        ATTEMPT,
        VERIFY
    } phase_t;

    typedef enum logic [2:0] {
        STEP_FUSE_READ,
        STEP_MARGIN_READ,
        STEP_STATE_READ,
        STEP_POWER_UP,
        STEP_POWER_DOWN,
        STEP_PROGRAM,
        STEP_FINISH
    } step_t;

    state_t state;
    phase_t phase;

    logic [2:0]               row;
    logic [1:0]               word;
    logic [PASS_WIDTH-1:0]    pass;
    logic [ATTEMPT_WIDTH-1:0] attempt;
    logic [TIMER_WIDTH-1:0]   timer;
    logic                     enroll_last;

    logic [15:0][COUNT_WIDTH-1:0] ones;
    logic [15:0] present;
    logic [15:0] margin_bits;
    logic [15:0] confirmed;

    logic        re_drive;
    logic [4:0]  a_drive;

    // Field port pass-through
    assign RE = BUSY ? re_drive : KEY_RE;
    assign A  = BUSY ? a_drive  : KEY_A;

    // Majority and program masks
    logic [15:0] majority;
    logic [15:0] blow;
    logic [15:0] pulse;
    logic [15:0] remaining;

    always_comb begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            majority[bit_index] = (ones[bit_index] >= COUNT_WIDTH'(MAJORITY));
    end

    assign blow      = ~majority;
    assign pulse     = blow & ~present & ~confirmed;
    assign remaining = blow & ~confirmed;

    // Read word to column map
    function automatic logic [15:0] word_columns(input logic [1:0] position);
        return 16'h1111 << position;
    endfunction

    function automatic logic [15:0] spread(input logic [3:0] data, input logic [1:0] position);
        logic [15:0] columns;
        columns = '0;
        for (int group = 0; group < 4; group++)
            columns[4 * group + int'(position)] = data[group];
        return columns;
    endfunction

    function automatic logic [3:0] gather(input logic [15:0] columns, input logic [1:0] position);
        logic [3:0] data;
        for (int group = 0; group < 4; group++)
            data[group] = columns[4 * group + int'(position)];
        return data;
    endfunction

    // Next group with bits to pulse
    function automatic logic [2:0] next_group(input logic [15:0] mask, input logic [2:0] first);
        logic [2:0] found;
        found = 3'd4;
        for (int group = 3; group >= 0; group--)
            if (group >= first && mask[4 * group +: 4] != 4'b0)
                found = 3'(group);
        return found;
    endfunction

    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        logic [4:0] total;
        total = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            total = total + 5'(bits[bit_index]);
        return total;
    endfunction

    // Step completion
    logic step_done;
    logic start;

    assign start = (state == IDLE) && ENROLL && !enroll_last;

    always_comb begin
        case (state)
            IDLE:         step_done = start;
            READ_DONE:    step_done = !SRD;
            READ_RESTORE: step_done = 1'b1;
            POWER_SETTLE: step_done = (timer == '0);
            POWER_WAIT:   step_done = (timer == '0);
            PROGRAM_OFF:  step_done = 1'b1;
            default:      step_done = 1'b0;
        endcase
    end

    // Plan the next step
    step_t                    next_step;
    phase_t                   next_phase;
    logic [2:0]               next_row;
    logic [1:0]               next_word;
    logic [PASS_WIDTH-1:0]    next_pass;
    logic [ATTEMPT_WIDTH-1:0] next_attempt;
    logic                     row_start;
    logic                     row_end;
    logic [2:0]               group_found;

    always_comb begin
        next_step    = STEP_FINISH;
        next_phase   = phase;
        next_row     = row;
        next_word    = word;
        next_pass    = pass;
        next_attempt = attempt;
        row_start    = 1'b0;
        row_end      = 1'b0;
        group_found  = 3'd4;

        if (state == IDLE) begin
            next_step  = STEP_FUSE_READ;
            next_phase = GUARD;
            next_row   = 3'd0;
            next_word  = 2'd0;
        end else begin
            case (phase)
                GUARD: begin
                    if (word != 2'd3) begin
                        next_step = STEP_FUSE_READ;
                        next_word = word + 2'd1;
                    end else if (row != 3'd7) begin
                        next_step = STEP_FUSE_READ;
                        next_row  = row + 3'd1;
                        next_word = 2'd0;
                    end else if (SKIPPED != 8'b0) begin
                        next_step = STEP_FINISH;
                    end else begin
                        next_step  = STEP_POWER_UP;
                        next_phase = SAMPLE;
                        next_row   = 3'd0;
                        next_pass  = '0;
                        row_start  = 1'b1;
                    end
                end

                SAMPLE: begin
                    if (state == POWER_SETTLE) begin
                        next_step = STEP_STATE_READ;
                        next_word = 2'd0;
                    end else if (state == READ_RESTORE && word != 2'd3) begin
                        next_step = STEP_STATE_READ;
                        next_word = word + 2'd1;
                    end else if (state == READ_RESTORE && (pass != PASS_WIDTH'(POWER_UPS - 1) || blow == 16'b0)) begin
                        next_step = STEP_POWER_DOWN;
                    // The first attempt keeps the row powered and takes the last sampling reads as its state read
                    end else if (state == READ_RESTORE) begin
                        next_phase   = ATTEMPT;
                        next_attempt = ATTEMPT_WIDTH'(1);
                        group_found  = next_group(pulse, 3'd0);
                        if (group_found == 3'd4) begin
                            next_step = STEP_POWER_DOWN;
                        end else begin
                            next_step = STEP_PROGRAM;
                            next_word = 2'(group_found);
                        end
                    end else if (pass != PASS_WIDTH'(POWER_UPS - 1)) begin
                        next_step = STEP_POWER_UP;
                        next_pass = pass + 1'b1;
                    end else begin
                        next_step    = STEP_MARGIN_READ;
                        next_phase   = VERIFY;
                        next_word    = 2'd0;
                        next_attempt = '0;
                    end
                end

                ATTEMPT: begin
                    if (state == POWER_SETTLE) begin
                        next_step = STEP_STATE_READ;
                        next_word = 2'd0;
                    end else if (state == READ_RESTORE && word != 2'd3) begin
                        next_step = STEP_STATE_READ;
                        next_word = word + 2'd1;
                    end else if (state == READ_RESTORE || state == PROGRAM_OFF) begin
                        group_found = next_group(pulse, (state == PROGRAM_OFF) ? {1'b0, word} + 3'd1 : 3'd0);
                        if (group_found == 3'd4) begin
                            next_step = STEP_POWER_DOWN;
                        end else begin
                            next_step = STEP_PROGRAM;
                            next_word = 2'(group_found);
                        end
                    end else begin
                        next_step  = STEP_MARGIN_READ;
                        next_phase = VERIFY;
                        next_word  = 2'd0;
                    end
                end

                VERIFY: begin
                    if (word != 2'd3) begin
                        next_step = STEP_MARGIN_READ;
                        next_word = word + 2'd1;
                    end else if (remaining != 16'b0 && attempt != ATTEMPT_WIDTH'(MAX_ATTEMPTS)) begin
                        next_step    = STEP_POWER_UP;
                        next_phase   = ATTEMPT;
                        next_attempt = attempt + 1'b1;
                    end else begin
                        row_end = 1'b1;
                        if (row != 3'd7) begin
                            next_step  = STEP_POWER_UP;
                            next_phase = SAMPLE;
                            next_row   = row + 3'd1;
                            next_pass  = '0;
                            row_start  = 1'b1;
                        end else begin
                            next_step = STEP_FINISH;
                        end
                    end
                end

                default: next_step = STEP_FINISH;
            endcase
        end
    end

    // Saturating error total
    logic [8:0] error_sum;

    assign error_sum = {1'b0, ERRORS} + {4'b0, count_ones(margin_bits ^ majority)};

    // Sequencer
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state       <= IDLE;
            phase       <= GUARD;
            row         <= '0;
            word        <= '0;
            pass        <= '0;
            attempt     <= '0;
            timer       <= '0;
            enroll_last <= 1'b0;
            ones        <= '0;
            present     <= '0;
            margin_bits <= '0;
            confirmed   <= '0;
            BUSY        <= 1'b0;
            ENROLL_DONE <= 1'b0;
            ERRORS      <= '0;
            SKIPPED     <= '0;
            re_drive    <= 1'b0;
            a_drive     <= '0;
            MARGIN      <= 1'b0;
            SRD         <= 1'b0;
            PGM         <= 1'b0;
            PWSEN       <= 1'b0;
            PUEN        <= 1'b0;
            PROG        <= '0;
        end else begin
            enroll_last <= ENROLL;

            if (step_done) begin
                phase   <= next_phase;
                row     <= next_row;
                word    <= next_word;
                pass    <= next_pass;
                attempt <= next_attempt;

                // Clear results at start
                if (state == IDLE) begin
                    BUSY        <= 1'b1;
                    ENROLL_DONE <= 1'b0;
                    ERRORS      <= '0;
                    SKIPPED     <= '0;
                end

                if (row_start) begin
                    ones      <= '0;
                    confirmed <= '0;
                end

                if (row_end)
                    ERRORS <= error_sum[8] ? 8'hFF : error_sum[7:0];

                // Launch the step
                MARGIN <= (next_step == STEP_MARGIN_READ);
                case (next_step)
                    STEP_FUSE_READ, STEP_MARGIN_READ: begin
                        a_drive <= {next_row, next_word};
                        state   <= READ_ADDRESS;
                    end

                    STEP_STATE_READ: begin
                        a_drive <= {next_row, next_word};
                        SRD     <= 1'b1;
                        PROG    <= word_columns(next_word);
                        state   <= READ_ADDRESS;
                    end

                    STEP_POWER_UP: begin
                        a_drive <= {next_row, 2'd0};
                        PUEN    <= 1'b1;
                        state   <= POWER_HOLD;
                    end

                    STEP_POWER_DOWN: begin
                        PWSEN <= 1'b0;
                        state <= POWER_RELEASE;
                    end

                    STEP_PROGRAM: begin
                        a_drive <= {next_row, next_word};
                        PGM     <= 1'b1;
                        state   <= PROGRAM_HEADER;
                    end

                    default: begin
                        BUSY        <= 1'b0;
                        ENROLL_DONE <= 1'b1;
                        re_drive    <= 1'b0;
                        SRD         <= 1'b0;
                        PGM         <= 1'b0;
                        PWSEN       <= 1'b0;
                        PUEN        <= 1'b0;
                        PROG        <= '0;
                        state       <= IDLE;
                    end
                endcase
            end else begin
                case (state)
                    READ_ADDRESS: begin
                        re_drive <= 1'b1;
                        state    <= READ_STROBE;
                    end

                    // Sample the word as RE falls
                    READ_STROBE: begin
                        re_drive <= 1'b0;
                        state    <= READ_DONE;
                        case (phase)
                            GUARD:
                                if (!DONE || DOUT != 4'hF)
                                    SKIPPED[row] <= 1'b1;

                            // A failed state read counts as ones so that nothing is blown on it
                            SAMPLE: begin
                                for (int group = 0; group < 4; group++)
                                    if (!DONE || DOUT[group])
                                        ones[4 * group + int'(word)] <= ones[4 * group + int'(word)] + 1'b1;
                                present <= (present & ~word_columns(word)) | spread(DONE ? DOUT : 4'hF, word);
                            end

                            ATTEMPT:
                                present <= (present & ~word_columns(word)) | spread(DONE ? DOUT : 4'hF, word);

                            // A failed margin read disagrees with every majority
                            VERIFY: begin
                                margin_bits <= (margin_bits & ~word_columns(word))
                                             | spread(DONE ? DOUT : ~gather(majority, word), word);
                                if (DONE)
                                    confirmed <= confirmed | (spread(~DOUT, word) & blow);
                            end

                            default: ;
                        endcase
                    end

                    READ_DONE: begin
                        PROG  <= '0;
                        SRD   <= 1'b0;
                        state <= READ_RESTORE;
                    end

                    POWER_HOLD: begin
                        PWSEN <= 1'b1;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        state <= POWER_SETTLE;
                    end

                    POWER_RELEASE: begin
                        PUEN  <= 1'b0;
                        timer <= TIMER_WIDTH'(POWER_DOWN_CYCLES - 1);
                        state <= POWER_WAIT;
                    end

                    POWER_SETTLE, POWER_WAIT:
                        timer <= timer - 1'b1;

                    PROGRAM_HEADER: begin
                        PROG  <= pulse & (16'h000F << {word, 2'b00});
                        timer <= TIMER_WIDTH'(PULSE_CYCLES - 1);
                        state <= PROGRAM_PULSE;
                    end

                    PROGRAM_PULSE:
                        if (timer == '0) begin
                            PROG  <= '0;
                            state <= PROGRAM_RELEASE;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    PROGRAM_RELEASE: begin
                        PGM   <= 1'b0;
                        state <= PROGRAM_OFF;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
