// Model read access testbench

`timescale 1ns/1ps

module tb_access;

    logic        RE = 1'b0;
    logic [4:0]  A = {3'd7, 2'd2};
    logic        MARGIN = 1'b0;
    logic        SRD = 1'b0;
    logic        PGM = 1'b0;
    logic        PWSEN = 1'b0;
    logic        PUEN = 1'b0;
    logic [15:0] PROG = 16'b0;
    logic [3:0]  DOUT;
    logic        DONE;

    awakey_model model (.*);

    // Read bookkeeping
    realtime start = 0.0;
    realtime latest = 0.0;
    realtime worst = 0.0;
    int      reads = 0;
    int      errors = 0;
    int      missing = 0;
    logic    done_seen = 1'b0;

    always @(posedge RE) begin
        start = $realtime;
        latest = $realtime;
        done_seen = 1'b0;
    end

    always @(DOUT)
        if (RE && $realtime > start)
            latest = $realtime;

    always @(posedge DONE)
        if (RE) begin
            done_seen = 1'b1;
            if ($realtime > latest)
                latest = $realtime;
        end

    task automatic finish_read(input logic [3:0] expected);
        reads++;
        if (!done_seen)
            missing++;
        if (DOUT !== expected) begin
            errors++;
            $display("read %0d: DOUT %b, expected %b", reads, DOUT, expected);
        end
        if (latest - start > worst)
            worst = latest - start;
    endtask

    initial begin
        // Set the fuses and latches of the transistor read path deck
        #0.5;
        model.fuse_ohm[16 * 7 + 4 * 1 + 2] = 5000.0;
        model.fuse_ohm[16 * 7 + 4 * 3 + 2] = 5000.0;
        model.fuse_ohm[16 * 7 + 4 * 0 + 3] = 5000.0;
        model.fuse_ohm[16 * 7 + 4 * 1 + 3] = 3000.0;
        model.fuse_ohm[16 * 7 + 4 * 2 + 3] = 5000.0;
        model.fuse_ohm[16 * 7 + 4 * 3 + 3] = 3000.0;
        model.DOUT = 4'b1010;

        // Read word 2 in field mode
        #0.5 RE = 1'b1;
        #15 RE = 1'b0;
        finish_read(4'b0101);

        // Read word 3 with MARGIN high
        #4.5 A = {3'd7, 2'd3};
        MARGIN = 1'b1;
        #5 RE = 1'b1;
        #15 RE = 1'b0;
        finish_read(4'b1010);

        $display("reads = %0d", reads);
        $display("reads_without_done = %0d", missing);
        $display("read_errors = %0d", errors);
        $display("access_ns = %0.4f", worst);
        $finish;
    end

endmodule
