// Awakey macro bench tester

// d_cosim lists each vector MSB first. The Verilator shim handles at most 31 bits a port and
// vlnggen orders several ports its own way, so the tester has one input and one output vector.
module awakey_macro_tester (
    // STATE[22:0] DONE DOUT[3:0] CLK
    input  logic [28:0] in,
    // FINISHED PHASE PROG[15:0] PUEN PWSEN PGM SRD MARGIN A[4:0] RE
    output logic [28:0] out
);
    localparam int CELLS = 23;
    localparam int SAMPLE_READS = 20;
    localparam int READ_WORDS = 11;
    localparam int RESET_CYCLES = 3;
    localparam int PHASE_CYCLES = 3;

    logic        clk, done;
    logic [3:0]  dout;
    logic [CELLS-1:0] cell_state;
    assign clk  = in[0];
    assign dout = in[4:1];
    assign done = in[5];
    assign cell_state = in[28:6];

    logic        rst_n, enroll, key_re;
    logic [4:0]  key_a;
    logic        re, margin, srd, pgm, pwsen, puen, busy, enroll_done;
    logic [4:0]  a;
    logic [15:0] prog;
    logic [7:0]  errors, skipped;
    logic        phase, finished;

    awakey_enroll sequencer (
        .CLK(clk), .RST_N(rst_n), .ENROLL(enroll), .BUSY(busy), .ENROLL_DONE(enroll_done),
        .ERRORS(errors), .SKIPPED(skipped), .KEY_RE(key_re), .KEY_A(key_a),
        .RE(re), .A(a), .MARGIN(margin), .SRD(srd), .PGM(pgm), .PWSEN(pwsen), .PUEN(puen),
        .PROG(prog), .DOUT(dout), .DONE(done)
    );

    assign out = {finished, phase, prog, puen, pwsen, pgm, srd, margin, a, re};

    // Key bit of each simulated cell: row 7 whole, then column 15 of rows 0 to 6
    function automatic int key_bit(int index);
        return (index < 16) ? 112 + index : 16 * (index - 16) + 15;
    endfunction

    function automatic logic [4:0] word_of(int bit_index);
        return 5'(bit_index / 16 * 4 + bit_index % 4);
    endfunction

    function automatic int group_of(int bit_index);
        return bit_index / 4 % 4;
    endfunction

    // Words read back: those that hold a simulated cell
    function automatic logic [4:0] read_word(int index);
        return (index < 4) ? {3'd7, 2'(index)} : {3'(index - 4), 2'd3};
    endfunction

    // Majority of the cells' own states at the sampling power-ups
    int ones [CELLS];
    int state_reads [8];
    int state_errors;
    logic [CELLS-1:0] expected;

    always_comb
        for (int index = 0; index < CELLS; index++)
            expected[index] = ones[index] * 2 > 5;

    always_ff @(posedge clk) begin
        if (busy && re && srd) begin
            int wrong;
            wrong = 0;
            for (int index = 0; index < CELLS; index++)
                if (word_of(key_bit(index)) == a) begin
                    if (!done || dout[group_of(key_bit(index))] != cell_state[index])
                        wrong++;
                    if (state_reads[a[4:2]] < SAMPLE_READS)
                        ones[index] <= ones[index] + int'(cell_state[index]);
                end
            state_errors <= state_errors + wrong;
            state_reads[a[4:2]] <= state_reads[a[4:2]] + 1;
        end
    end

    // Report each read and pulse of the enrollment
    int          reads;
    logic [15:0] prog_last;

    always_ff @(posedge clk) begin
        prog_last <= prog;
        if (busy && re) begin
            string kind;
            kind = srd ? "state read" : (margin ? "margin read" : "fuse read");
            reads <= reads + 1;
            if (done)
                $display("read %0d: %s of row %0d word %0d, DOUT %b", reads + 1, kind, a[4:2], a[1:0], dout);
            else
                $display("read %0d: %s of row %0d word %0d, no DONE", reads + 1, kind, a[4:2], a[1:0]);
        end
        if (busy && pgm && prog != 16'b0 && prog_last == 16'b0)
            $display("pulse row %0d group %0d, PROG %b", a[4:2], a[1:0], prog);
    end

    // Bench steps
    typedef enum logic [2:0] {RESET, START, ENROLLING, ADDRESS, STROBE, RELEASE, SWITCH, FINISH} step_t;
    step_t step;
    int    cycles, waited, word, pass, readback_errors;
    logic  busy_last;

    task automatic show_key();
        for (int row = 0; row < 8; row++) begin
            string line;
            line = "";
            for (int column = 15; column >= 0; column--) begin
                int found;
                found = -1;
                for (int index = 0; index < CELLS; index++)
                    if (key_bit(index) == 16 * row + column)
                        found = index;
                line = {line, (found < 0) ? "-" : (expected[found] ? "1" : "0")};
            end
            $display("key row %0d (columns 15..0, - not simulated): %s", row, line);
        end
    endtask

    always_ff @(posedge clk) begin
        cycles <= cycles + 1;
        busy_last <= busy;
        if (busy && !busy_last)
            $display("enrollment started at %0d ns", cycles * 100);

        case (step)
            RESET:
                if (cycles == RESET_CYCLES - 1) begin
                    rst_n <= 1'b1;
                    step <= START;
                end

            START: begin
                enroll <= 1'b1;
                step <= ENROLLING;
            end

            ENROLLING: begin
                enroll <= 1'b0;
                if (enroll_done) begin
                    $display("enrollment done at %0d ns: ERRORS %0d SKIPPED %b", cycles * 100, errors, skipped);
                    show_key();
                    word <= 0;
                    step <= ADDRESS;
                end
            end

            ADDRESS: begin
                key_a <= read_word(word);
                step <= STROBE;
            end

            STROBE: begin
                key_re <= 1'b1;
                step <= RELEASE;
            end

            // Compare the word as RE falls
            RELEASE: begin
                int wrong;
                wrong = 0;
                key_re <= 1'b0;
                for (int index = 0; index < CELLS; index++)
                    if (word_of(key_bit(index)) == key_a
                        && (!done || dout[group_of(key_bit(index))] != expected[index]))
                        wrong++;
                readback_errors <= readback_errors + wrong;
                $display("read-back pass %0d row %0d word %0d: DOUT %b, %0d wrong", pass, key_a[4:2], key_a[1:0], dout, wrong);
                if (word != READ_WORDS - 1) begin
                    word <= word + 1;
                    step <= ADDRESS;
                end else if (pass == 0) begin
                    phase <= 1'b1;
                    waited <= 0;
                    step <= SWITCH;
                end else begin
                    step <= FINISH;
                end
            end

            SWITCH: begin
                waited <= waited + 1;
                if (waited == PHASE_CYCLES - 1) begin
                    pass <= 1;
                    word <= 0;
                    step <= ADDRESS;
                end
            end

            FINISH:
                if (!finished) begin
                    finished <= 1'b1;
                    $display("enroll_errors = %0d", errors);
                    $display("skipped_rows = %0d", $countones(skipped));
                    $display("state_read_errors = %0d", state_errors);
                    $display("readback_errors = %0d", readback_errors);
                    $display("bit_errors = %0d", readback_errors + int'(errors));
                    $fflush();
                end

            default: ;
        endcase
    end

    initial begin
        step = RESET;
        cycles = 0;
        waited = 0;
        rst_n = 1'b0;
        enroll = 1'b0;
        key_re = 1'b0;
        key_a = 5'd0;
        phase = 1'b0;
        finished = 1'b0;
        busy_last = 1'b0;
        word = 0;
        pass = 0;
        readback_errors = 0;
        reads = 0;
        prog_last = 16'b0;
        state_errors = 0;
        for (int index = 0; index < CELLS; index++) ones[index] = 0;
        for (int row = 0; row < 8; row++) state_reads[row] = 0;
    end
endmodule
