// Model behaviour testbench

`timescale 1ns/1ps

module tb_model;

    logic        RE = 1'b0;
    logic [4:0]  A = 5'b0;
    logic        MARGIN = 1'b0;
    logic        SRD = 1'b0;
    logic        PGM = 1'b0;
    logic        PWSEN = 1'b0;
    logic        PUEN = 1'b0;
    logic [15:0] PROG = 16'b0;
    logic [3:0]  DOUT;
    logic        DONE;

    awakey_model #(.SEED(5)) model (.*);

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

    // Pin sequences
    task automatic read_word(input int row, input int position, input bit margin, output logic [3:0] data);
        A = {3'(row), 2'(position)};
        MARGIN = margin;
        #20 RE = 1'b1;
        #15 data = DOUT;
        RE = 1'b0;
        #20 MARGIN = 1'b0;
    endtask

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

    task automatic state_read(input int row, input int position, output logic [3:0] data);
        A = {3'(row), 2'(position)};
        SRD = 1'b1;
        PROG = 16'h1111 << position;
        #20 RE = 1'b1;
        #15 data = DOUT;
        RE = 1'b0;
        #20 PROG = 16'b0;
        SRD = 1'b0;
        #50;
    endtask

    task automatic pulse(input int row, input int group, input logic [3:0] bits, input real width_ns);
        A = {3'(row), 2'(group)};
        PGM = 1'b1;
        #100 PROG = 16'(bits) << (4 * group);
        #(width_ns) PROG = 16'b0;
        #100 PGM = 1'b0;
        #100;
    endtask

    logic [3:0] data;
    realtime    start;
    realtime    access;

    initial begin
        #1;
        model.noise_mv = 0.0;
        for (int index = 0; index < 128; index++)
            model.offset_mv[index] = 10.0;

        // Known offset, and Q and QB swapped
        $display("-- power-up state from a known offset");
        model.offset_mv[16 * 2 + 4 * 1 + 3] = 10.0;
        model.offset_mv[16 * 2 + 4 * 2 + 3] = -10.0;
        power_up(2);
        state_read(2, 3, data);
        check(data[1] === 1'b1, "offset_plus_10mv_reads_1", $sformatf("DOUT %b", data));
        check(data[2] === 1'b0, "swapped_q_qb_reads_0", $sformatf("DOUT %b", data));
        check(model.state[16 * 2 + 4 * 2 + 3] == 1'b0, "swapped_q_qb_state_0", "cell state");
        power_down();

        // Systematic offset adds to the draw
        $display("-- systematic offset of the group position");
        model.systematic_mv[1] = 3.0;
        model.offset_mv[16 * 3 + 1] = -2.0;
        model.offset_mv[16 * 3 + 5] = -4.0;
        power_up(3);
        state_read(3, 1, data);
        check(data[0] === 1'b1 && data[1] === 1'b0, "systematic_adds", $sformatf("DOUT %b", data));
        power_down();
        model.systematic_mv[1] = 0.0;

        // A short power-down keeps the state
        $display("-- power-down shorter than the discharge time");
        model.offset_mv[16 * 4] = 10.0;
        power_up(4);
        model.offset_mv[16 * 4] = -10.0;
        PWSEN = 1'b0;
        #50 PWSEN = 1'b1;
        #100 state_read(4, 0, data);
        check(data[0] === 1'b1, "short_power_down_keeps_state", $sformatf("DOUT %b", data));
        power_down();
        power_up(4);
        state_read(4, 0, data);
        check(data[0] === 1'b0, "long_power_down_redraws", $sformatf("DOUT %b", data));
        power_down();

        // Fuse blow by the fuse bench's rule
        $display("-- program pulses");
        for (int column = 0; column < 16; column++)
            model.offset_mv[16 * 1 + column] = -10.0;
        model.stop_ohm[16 * 1 + 4 * 2 + 2] = 3000.0;
        power_up(1);
        pulse(1, 0, 4'b0001, 2000.0);
        pulse(1, 0, 4'b0010, 900.0);
        pulse(1, 1, 4'b0001, 600.0);
        pulse(1, 1, 4'b0001, 600.0);
        pulse(1, 2, 4'b0100, 2000.0);
        power_down();
        check(model.fuse_ohm[16] == 5000.0, "pulse_2us_blows", $sformatf("%0.1f ohm", model.fuse_ohm[16]));
        check(model.fuse_ohm[17] == 20.0, "pulse_0u9s_does_not_blow", $sformatf("%0.1f ohm", model.fuse_ohm[17]));
        check(model.fuse_ohm[20] == 5000.0, "two_0u6s_pulses_add_up", $sformatf("%0.1f ohm", model.fuse_ohm[20]));
        check(model.fuse_ohm[26] == 3000.0, "stopped_fuse_holds", $sformatf("%0.1f ohm", model.fuse_ohm[26]));

        // A cell at 1 is never programmed
        model.offset_mv[16 * 5] = 10.0;
        power_up(5);
        pulse(5, 0, 4'b0001, 2000.0);
        power_down();
        check(model.fuse_ohm[80] == 20.0, "cell_at_1_not_programmed", $sformatf("%0.1f ohm", model.fuse_ohm[80]));

        // Field and margin reads
        $display("-- field and margin reads");
        read_word(1, 0, 1'b0, data);
        check(data[0] === 1'b0 && data[2] === 1'b1, "field_read_blown_0_intact_1", $sformatf("DOUT %b", data));
        read_word(1, 2, 1'b0, data);
        check(data[2] === 1'b0, "field_read_3k_reads_0", $sformatf("DOUT %b", data));
        read_word(1, 2, 1'b1, data);
        check(data[2] === 1'b1, "margin_read_3k_reads_1", $sformatf("DOUT %b", data));
        read_word(1, 0, 1'b1, data);
        check(data[0] === 1'b0, "margin_read_5k_reads_0", $sformatf("DOUT %b", data));
        model.blown_ohm = 1.0e6;
        #1 read_word(1, 0, 1'b0, data);
        check(model.fuse_ohm[16] == 1.0e6 && data[0] === 1'b0, "blown_value_follows_bench",
              $sformatf("%0.1f ohm", model.fuse_ohm[16]));

        // Read timing
        $display("-- read timing");
        A = {3'd0, 2'd0};
        #20 RE = 1'b1;
        start = $realtime;
        @(posedge DONE) access = $realtime - start;
        check(access > model.sae_ns + model.done_ns - 0.001 && access < model.sae_ns + model.done_ns + 0.001,
              "done_after_sae_and_done_delay", $sformatf("%0.3f ns", access));
        #20 RE = 1'b0;
        #20;

        // A read cut short before SAE returns nothing
        preset_dout();
        A = {3'd1, 2'd0};
        #20 RE = 1'b1;
        #(model.sae_ns / 2) RE = 1'b0;
        #20 check(DONE === 1'b0 && DOUT === 4'b1111, "short_read_no_data", $sformatf("DOUT %b", DOUT));

        // SAE ahead of the bitline gives unknown data
        model.bitline_ns = model.sae_ns;
        A = {3'd0, 2'd0};
        #20 RE = 1'b1;
        #15 check($isunknown(DOUT), "early_sae_unknown", $sformatf("DOUT %b", DOUT));
        RE = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    task automatic preset_dout();
        model.DOUT = 4'b1111;
    endtask

endmodule
