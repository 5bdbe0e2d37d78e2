// Key statistics over model instances

`timescale 1ns/1ps

module tb_keystats;

    localparam int DIES = 100;

    logic        RE = 1'b0;
    logic [4:0]  A = 5'b0;
    logic        MARGIN = 1'b0;
    logic        SRD = 1'b0;
    logic        PGM = 1'b0;
    logic        PWSEN = 1'b0;
    logic        PUEN = 1'b0;
    logic [15:0] prog [DIES];
    logic [3:0]  dout [DIES];
    logic        done [DIES];

    real  blown_value = 5000.0;
    event blown_changed;

    // One model a die, each with its own seed, all on the same control pins
    for (genvar die = 0; die < DIES; die++) begin : chip
        awakey_model #(.SEED(die + 1)) model (
            .RE, .A, .MARGIN, .SRD, .PGM, .PWSEN, .PUEN,
            .PROG(prog[die]), .DOUT(dout[die]), .DONE(done[die])
        );

        always @(blown_changed)
            model.blown_ohm = blown_value;
    end

    logic [127:0] first_power_up [DIES];
    logic [127:0] second_power_up [DIES];
    logic [127:0] enrolled_state [DIES];
    logic [127:0] key [DIES];
    logic [127:0] key_again [DIES];
    int unknown_reads = 0;

    task automatic set_prog(input logic [15:0] columns);
        for (int die = 0; die < DIES; die++)
            prog[die] = columns;
    endtask

    // Pin sequences
    task automatic power_up(input int row);
        A = {3'(row), 2'd0};
        PUEN = 1'b1;
        #100 PWSEN = 1'b1;
        #200;
    endtask

    task automatic power_down();
        #100 PWSEN = 1'b0;
        #100 PUEN = 1'b0;
        #300;
    endtask

    task automatic strobe(input int row, input int position);
        A = {3'(row), 2'(position)};
        #50 RE = 1'b1;
        #30;
    endtask

    task automatic release_read();
        RE = 1'b0;
        #50;
    endtask

    task automatic take_word(input int row, input int position, input int which);
        for (int die = 0; die < DIES; die++) begin
            logic [3:0] word;
            logic       finished;
            word = dout[die];
            finished = done[die];
            if ($isunknown(word) || finished !== 1'b1)
                unknown_reads++;
            for (int group = 0; group < 4; group++) begin
                int index;
                index = 16 * row + 4 * group + position;
                case (which)
                    0: first_power_up[die][index] = word[group];
                    1: second_power_up[die][index] = word[group];
                    2: enrolled_state[die][index] = word[group];
                    3: key[die][index] = word[group];
                    default: key_again[die][index] = word[group];
                endcase
            end
        end
    endtask

    task automatic state_read_row(input int row, input int which);
        for (int position = 0; position < 4; position++) begin
            SRD = 1'b1;
            set_prog(16'h1111 << position);
            strobe(row, position);
            take_word(row, position, which);
            release_read();
            set_prog(16'b0);
            SRD = 1'b0;
            #50;
        end
    endtask

    task automatic fuse_read_row(input int row, input int which);
        for (int position = 0; position < 4; position++) begin
            strobe(row, position);
            take_word(row, position, which);
            release_read();
        end
    endtask

    // Blow every fuse of a cell that reads 0 now, one group at a time, for 2 us
    task automatic harden_row(input int row);
        power_up(row);
        state_read_row(row, 2);
        for (int group = 0; group < 4; group++) begin
            A = {3'(row), 2'(group)};
            PGM = 1'b1;
            #100;
            for (int die = 0; die < DIES; die++)
                for (int position = 0; position < 4; position++)
                    prog[die][4 * group + position] = !enrolled_state[die][16 * row + 4 * group + position];
            #2000 set_prog(16'b0);
            #100 PGM = 1'b0;
            #100;
        end
        power_down();
    endtask

    function automatic real distance(input logic [127:0] left, input logic [127:0] right);
        return $countones(left ^ right) / 128.0;
    endfunction

    real ones;
    real intra_powerup;
    real intra_hardened;
    real inter;
    int  enroll_errors;
    int  pairs;

    initial begin
        set_prog(16'b0);
        #10;

        $display("power-ups: two per row on %0d dies", DIES);
        for (int row = 0; row < 8; row++) begin
            power_up(row);
            state_read_row(row, 0);
            power_down();
            power_up(row);
            state_read_row(row, 1);
            power_down();
        end

        $display("hardening: one program pass per row");
        for (int row = 0; row < 8; row++)
            harden_row(row);

        $display("read-back: field reads at 5 kohm and at 1 Mohm");
        for (int row = 0; row < 8; row++)
            fuse_read_row(row, 3);
        blown_value = 1.0e6;
        -> blown_changed;
        #10;
        for (int row = 0; row < 8; row++)
            fuse_read_row(row, 4);

        // Statistics
        ones = 0.0;
        intra_powerup = 0.0;
        intra_hardened = 0.0;
        enroll_errors = 0;
        for (int die = 0; die < DIES; die++) begin
            ones += $countones(first_power_up[die]);
            enroll_errors += $countones(key[die] ^ enrolled_state[die]);
            intra_powerup += distance(first_power_up[die], second_power_up[die]);
            intra_hardened += distance(key[die], key_again[die]);
        end
        inter = 0.0;
        pairs = 0;
        for (int left = 0; left < DIES; left++)
            for (int right = left + 1; right < DIES; right++) begin
                inter += distance(key[left], key[right]);
                pairs++;
            end

        $display("note: hd_intra_noise_estimate rests on the .noise estimate of power-up noise");
        $display("dies = %0d", DIES);
        $display("unknown_reads = %0d", unknown_reads);
        $display("enroll_errors = %0d", enroll_errors);
        $display("ones_fraction = %0.5f", ones / (128.0 * DIES));
        $display("hd_intra_noise_estimate = %0.5f", intra_powerup / DIES);
        $display("hd_intra_hardened = %0.5f", intra_hardened / DIES);
        $display("hd_inter_mean = %0.5f", inter / pairs);
        $finish;
    end

endmodule
