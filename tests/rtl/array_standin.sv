// Behavioural array stand-in for the sequencer testbenches

`timescale 1ns/1ps

module array_standin (
    input  logic        RE,
    input  logic [4:0]  A,
    input  logic        MARGIN,
    input  logic        SRD,
    input  logic        PGM,
    input  logic        PWSEN,
    input  logic        PUEN,
    input  logic [15:0] PROG,
    output logic [3:0]  DOUT,
    output logic        DONE
);

    localparam int INTACT = 0;
    localparam int PARTLY = 1;
    localparam int BLOWN  = 2;

    localparam int POWER_UPS     = 5;
    localparam int BLOW_NS       = 1000;
    localparam int TICK_NS       = 10;
    localparam int ACCESS_NS     = 8;
    localparam int MIN_OFF_NS    = 200;

    // Fuses and cells, indexed by key bit 16r + 4g + p
    int fuse [128];
    int blow_time [128];
    bit refuse_full [128];
    int bias [128];
    bit power_state [128];
    int forced_one [128];

    // Logs
    int powerups [8];
    int ones [128];
    int fuse_reads;
    int margin_reads;
    int state_reads;
    int pulses;
    int violations;
    int total_violations = 0;

    int powered_row = -1;
    realtime last_power_down = -1.0e9;
    int draw_seed = 1;

    initial begin
        DOUT = 4'b0;
        DONE = 1'b0;
        clear_fuses();
        clear_log();
        for (int index = 0; index < 128; index++) begin
            bias[index] = 500;
            forced_one[index] = -1;
        end
    end

    // Setup tasks for the testbench
    task automatic clear_fuses();
        for (int index = 0; index < 128; index++) begin
            fuse[index] = INTACT;
            blow_time[index] = 0;
            refuse_full[index] = 1'b0;
            forced_one[index] = -1;
        end
    endtask

    task automatic clear_log();
        for (int row = 0; row < 8; row++)
            powerups[row] = 0;
        for (int index = 0; index < 128; index++)
            ones[index] = 0;
        fuse_reads = 0;
        margin_reads = 0;
        state_reads = 0;
        pulses = 0;
        violations = 0;
    endtask

    // Draw a bias per cell, most of them strong and about one in five unstable
    task automatic draw_biases(input int seed);
        int local_seed;
        int kind;
        local_seed = seed;
        draw_seed = seed + 7919;
        for (int index = 0; index < 128; index++) begin
            kind = $dist_uniform(local_seed, 0, 99);
            if (kind < 40)
                bias[index] = 20;
            else if (kind < 80)
                bias[index] = 980;
            else
                bias[index] = $dist_uniform(local_seed, 300, 700);
        end
    endtask

    function automatic int majority(input int index);
        return (ones[index] >= 3) ? 1 : 0;
    endfunction

    task automatic violation(input string what);
        violations++;
        total_violations++;
        $display("  stand-in: %s at %0t", what, $realtime);
    endtask

    // Row power from the decoder
    always @(PWSEN or A[4:2]) begin
        if (PWSEN && powered_row < 0) begin
            powered_row = A[4:2];
            if (!PUEN)
                violation("PWSEN raised with PUEN low");
            if ($realtime - last_power_down < MIN_OFF_NS)
                violation("power-up less than 200 ns after power-down");
            for (int column = 0; column < 16; column++) begin
                int index;
                index = 16 * powered_row + column;
                if (forced_one[index] == powerups[powered_row])
                    power_state[index] = 1'b1;
                else
                    power_state[index] = ($dist_uniform(draw_seed, 0, 999) < bias[index]);
                if (powerups[powered_row] < POWER_UPS && power_state[index])
                    ones[index]++;
            end
            powerups[powered_row]++;
        end else if (!PWSEN && powered_row >= 0) begin
            powered_row = -1;
            last_power_down = $realtime;
        end else if (PWSEN && A[4:2] != powered_row) begin
            violation("row address changed while powered");
        end
    end

    // Reset drops both at once, so look a moment later
    always @(negedge PUEN) begin
        #1;
        if (PWSEN)
            violation("PUEN fell before PWSEN");
    end

    // Read access
    always @(posedge RE) begin
        int row;
        int position;
        row = A[4:2];
        position = A[1:0];
        if (SRD) begin
            state_reads++;
            if (powered_row != row || !PUEN || PGM)
                violation("state read without a powered row and pull-ups");
            if (PROG != (16'h1111 << position))
                violation("state read with IN_LOW outside column p");
        end else begin
            if (MARGIN)
                margin_reads++;
            else
                fuse_reads++;
            if (powered_row >= 0)
                violation("fuse read in a powered row");
        end

        #(ACCESS_NS);
        for (int group = 0; group < 4; group++) begin
            int index;
            index = 16 * row + 4 * group + position;
            if (SRD) begin
                bit header_low;
                header_low = 1'b0;
                for (int bit_index = 0; bit_index < 4; bit_index++)
                    if (PROG[4 * group + bit_index] && !power_state[16 * row + 4 * group + bit_index])
                        header_low = 1'b1;
                DOUT[group] = !header_low && PUEN && fuse[index] != BLOWN;
            end else begin
                DOUT[group] = (fuse[index] == INTACT) || (fuse[index] == PARTLY && MARGIN);
            end
        end
        DONE = 1'b1;
    end

    always @(negedge RE) begin
        #2;
        DONE = 1'b0;
    end

    // Program current through the selected fuses
    always @(posedge PGM)
        pulses++;

    // A fully blown fuse has passed its margin read and must not be pulsed again
    logic [15:0] prog_last = 16'b0;

    always @(PROG) begin
        if (PGM && powered_row >= 0)
            for (int column = 0; column < 16; column++)
                if (PROG[column] && !prog_last[column] && fuse[16 * powered_row + column] == BLOWN)
                    violation("pulse on a blown fuse");
        prog_last = PROG;
    end

    always #(TICK_NS) begin
        if (PGM && PUEN && powered_row >= 0) begin
            if (A[4:2] != powered_row)
                violation("program address outside the powered row");
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                int index;
                index = 16 * powered_row + 4 * A[1:0] + bit_index;
                if (PROG[4 * A[1:0] + bit_index] && !power_state[index] && fuse[index] != BLOWN) begin
                    blow_time[index] += TICK_NS;
                    if (blow_time[index] >= BLOW_NS)
                        fuse[index] = refuse_full[index] ? PARTLY : BLOWN;
                end
            end
        end
        if (PROG != 16'b0 && PGM && !PUEN)
            violation("program without pull-ups");
    end

endmodule
