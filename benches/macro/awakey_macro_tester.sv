// Awakey macro bench tester
`timescale 1ns / 1ps

// d_cosim lists each vector MSB first, and the Icarus shim takes at most 32 bits a port.
module awakey_macro_tester (
    // DONE DOUT[3:0] CLK
    input  logic [5:0]  in,
    // PROG[15:0] PUEN PWSEN PGM SRD MARGIN A[4:0] RE
    output logic [26:0] pins,
    // BITERR[7:0] FINISHED PHASE SKIPPED[7:0] ERRORS[7:0] ENROLL_DONE BUSY
    output logic [27:0] status
);
    localparam int CRITICAL_ROW = 7;
    localparam int CRITICAL_GROUP = 3;
    localparam int SAMPLE_READS = 20;

    logic        clk;
    logic [3:0]  dout;
    logic        done;
    assign clk  = in[0];
    assign dout = in[4:1];
    assign done = in[5];

    logic        rst_n, enroll, key_re;
    logic [4:0]  key_a;
    logic        re, margin, srd, pgm, pwsen, puen, busy, enroll_done;
    logic [4:0]  a;
    logic [15:0] prog;
    logic [7:0]  errors, skipped;
    logic        phase, finished;
    logic [7:0]  bit_errors;

    awakey_enroll sequencer (
        .CLK(clk), .RST_N(rst_n), .ENROLL(enroll), .BUSY(busy), .ENROLL_DONE(enroll_done),
        .ERRORS(errors), .SKIPPED(skipped), .KEY_RE(key_re), .KEY_A(key_a),
        .RE(re), .A(a), .MARGIN(margin), .SRD(srd), .PGM(pgm), .PWSEN(pwsen), .PUEN(puen),
        .PROG(prog), .DOUT(dout), .DONE(done)
    );

    assign pins = {prog, puen, pwsen, pgm, srd, margin, a, re};
    assign status = {bit_errors, finished, phase, skipped, errors, enroll_done, busy};

    // majority of the state reads seen on the pins
    int ones [128];
    int state_reads [8];
    always @(posedge clk) begin
        if (busy && re && srd) begin
            if (state_reads[a[4:2]] < SAMPLE_READS)
                for (int group = 0; group < 4; group++)
                    ones[16 * a[4:2] + 4 * group + a[1:0]] += dout[group];
            state_reads[a[4:2]] <= state_reads[a[4:2]] + 1;
        end
    end

    function automatic bit simulated(int row, int group);
        return row == CRITICAL_ROW || group == CRITICAL_GROUP;
    endfunction

    // read back the key through the field port and count disagreements
    task automatic read_back(input int pass, inout int count);
        string line;
        for (int row = 0; row < 8; row++) begin
            line = "";
            for (int position = 0; position < 4; position++) begin
                key_a <= {row[2:0], position[1:0]};
                @(posedge clk);
                key_re <= 1'b1;
                @(posedge clk);
                for (int group = 0; group < 4; group++) begin
                    int index;
                    bit expected;
                    index = 16 * row + 4 * group + position;
                    expected = ones[index] * 2 > 5;
                    if (simulated(row, group) && (state_reads[row] < SAMPLE_READS || dout[group] !== expected))
                        count++;
                end
                key_re <= 1'b0;
                @(posedge clk);
            end
        end
        $display("read-back pass %0d done, %0d bit errors so far", pass, count);
    endtask

    task automatic show_key();
        string expected_line, read_line;
        for (int row = 0; row < 8; row++) begin
            expected_line = "";
            for (int column = 15; column >= 0; column--) begin
                int index;
                index = 16 * row + 4 * (column / 4) + column % 4;
                if (simulated(row, column / 4))
                    expected_line = {expected_line, (ones[index] * 2 > 5) ? "1" : "0"};
                else
                    expected_line = {expected_line, "-"};
            end
            $display("key row %0d (columns 15..0, - not simulated): %s", row, expected_line);
        end
    endtask

    initial begin
        int count;
        count = 0;
        rst_n = 1'b0;
        enroll = 1'b0;
        key_re = 1'b0;
        key_a = 5'd0;
        phase = 1'b0;
        finished = 1'b0;
        bit_errors = 8'd0;
        for (int index = 0; index < 128; index++) ones[index] = 0;
        for (int row = 0; row < 8; row++) state_reads[row] = 0;

        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);
        enroll <= 1'b1;
        @(posedge clk);
        enroll <= 1'b0;
        $display("enrollment started at %0t", $time);
        wait (enroll_done);
        @(posedge clk);
        $display("enrollment done at %0t: ERRORS %0d SKIPPED %b", $time, errors, skipped);
        show_key();

        read_back(0, count);
        phase <= 1'b1;
        repeat (3) @(posedge clk);
        read_back(1, count);
        bit_errors <= (count > 255) ? 8'd255 : count[7:0];
        @(posedge clk);
        finished <= 1'b1;
        $display("bench finished at %0t with %0d bit errors", $time, count);
    end
endmodule
