// Awakey timed real-number model

`timescale 1ns/1ps

module awakey_model #(parameter int SEED = 1) (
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

    // Typical parameters from the model bench's block runs at tt, replaced as a whole by +awakey_params=FILE
    real sigma_mv         = 32.80;
    real systematic_mv[4] = '{0.055, 0.055, 0.055, -0.055};
    real noise_mv         = 1.45;
    real discharge_ns     = 200.0;
    real sae_ns           = 4.955;
    real latch_ns         = 0.479;
    real done_ns          = 0.961;
    real done_fall_ns     = 0.291;
    real wordline_ns      = 0.489;
    real header_ns        = 0.592;
    real bitline_ns       = 0.031;
    real field_trip_ohm   = 1752.0;
    real margin_trip_ohm  = 3785.0;
    real program_v        = 1.8;
    real program_path_ohm = 126.0;
    real blow_ma          = 6.0;
    real blow_ns          = 1000.0;
    real ramp_ns          = 10.0;

    // Bench controls, indexed by key bit 16r + 4g + p
    real offset_mv [128];
    real blown_ohm = 5000.0;
    real stop_ohm [128];
    real fuse_ohm [128];

    // Cell and fuse state
    bit      state [128];
    bit      blown [128];
    bit      heating [128];
    int      heat_epoch [128];
    realtime heat_start [128];
    realtime heated_ns [128];
    int      powered_row = -1;
    realtime power_down_time [8];
    int      mismatch_seed;
    int      noise_seed;
    int      read_epoch = 0;

    // Parameter file
    string names [21] = '{"sigma_mv", "systematic0_mv", "systematic1_mv", "systematic2_mv",
                        "systematic3_mv", "noise_mv", "discharge_ns", "sae_ns", "latch_ns",
                        "done_ns", "done_fall_ns", "wordline_ns", "header_ns", "bitline_ns",
                        "field_trip_ohm", "margin_trip_ohm", "program_v", "program_path_ohm",
                        "blow_ma", "blow_ns", "ramp_ns"};

    task automatic set_parameter(input int position, input real value);
        case (position)
            0:  sigma_mv = value;
            1:  systematic_mv[0] = value;
            2:  systematic_mv[1] = value;
            3:  systematic_mv[2] = value;
            4:  systematic_mv[3] = value;
            5:  noise_mv = value;
            6:  discharge_ns = value;
            7:  sae_ns = value;
            8:  latch_ns = value;
            9:  done_ns = value;
            10: done_fall_ns = value;
            11: wordline_ns = value;
            12: header_ns = value;
            13: bitline_ns = value;
            14: field_trip_ohm = value;
            15: margin_trip_ohm = value;
            16: program_v = value;
            17: program_path_ohm = value;
            18: blow_ma = value;
            19: blow_ns = value;
            default: ramp_ns = value;
        endcase
    endtask

    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        int    fields;
        string line;
        string name;
        string extra;
        real   value;
        int    position;
        bit    seen [21];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "awakey_model: cannot open parameter file '%s'", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;

            // Skip blank lines and comments
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name.substr(0, 0) == "#")
                continue;

            extra = "";
            fields = $sscanf(line, "%s = %f %s", name, value, extra);
            if (fields != 2 || !(value == value))
                $fatal(1, "awakey_model: %s line %0d is not 'name = number': %s", path, line_number, line);
            position = -1;
            foreach (names[index])
                if (names[index] == name)
                    position = index;
            if (position < 0)
                $fatal(1, "awakey_model: %s line %0d sets unknown parameter '%s'", path, line_number, name);
            if (seen[position])
                $fatal(1, "awakey_model: %s line %0d sets '%s' twice", path, line_number, name);
            set_parameter(position, value);
            seen[position] = 1'b1;
        end
        $fclose(file);

        foreach (names[index])
            if (!seen[index])
                $fatal(1, "awakey_model: %s does not set '%s'", path, names[index]);
    endtask

    // Draw the mismatch
    initial begin
        string path;

        if ($value$plusargs("awakey_params=%s", path))
            read_parameters(path);
        mismatch_seed = 1000003 * SEED + 17;
        noise_seed = 7919 * SEED + 101;
        for (int index = 0; index < 128; index++) begin
            offset_mv[index] = sigma_mv * mismatch_draw();
            stop_ohm[index] = 0.0;
            fuse_ohm[index] = 20.0;
            state[index] = 1'b0;
            blown[index] = 1'b0;
            heating[index] = 1'b0;
            heat_epoch[index] = 0;
            heated_ns[index] = 0.0;
        end
        for (int row = 0; row < 8; row++)
            power_down_time[row] = -1.0e9;
        DOUT = 4'b0;
        DONE = 1'b0;
    end

    function automatic real mismatch_draw();
        return $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_draw();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Power-up offset and state
    function automatic real cell_offset_mv(input int index);
        return offset_mv[index] + systematic_mv[index % 4];
    endfunction

    // The noise sigma is an estimate from .noise, since ngspice's transient devices are silent.
    task automatic power_up(input int row);
        for (int column = 0; column < 16; column++) begin
            int index;
            index = 16 * row + column;
            if ($realtime - power_down_time[row] >= discharge_ns)
                state[index] = (cell_offset_mv(index) + noise_mv * noise_draw()) > 0.0;
        end
    endtask

    always @(PWSEN or A[4:2]) begin
        if (powered_row >= 0 && (!PWSEN || A[4:2] != powered_row)) begin
            power_down_time[powered_row] = $realtime;
            powered_row = -1;
        end
        if (PWSEN && powered_row < 0) begin
            powered_row = A[4:2];
            power_up(powered_row);
        end
        update_program();
    end

    // Fuse current and blow
    function automatic bit programming(input int index);
        int row;
        int group;
        row = index / 16;
        group = (index % 16) / 4;
        return PGM && PUEN && powered_row == row && A[4:2] == row && A[1:0] == group
               && PROG[index % 16] && !state[index];
    endfunction

    function automatic real fuse_current_ma(input int index);
        return programming(index) ? 1000.0 * program_v / (program_path_ohm + fuse_ohm[index]) : 0.0;
    endfunction

    task automatic update_program();
        for (int index = 0; index < 128; index++) begin
            bit over;
            over = !blown[index] && fuse_current_ma(index) > blow_ma;
            if (over && !heating[index]) begin
                heating[index] = 1'b1;
                heat_start[index] = $realtime;
                heat_epoch[index]++;
                start_watch(index);
            end else if (!over && heating[index]) begin
                heating[index] = 1'b0;
                heated_ns[index] += $realtime - heat_start[index];
                heat_epoch[index]++;
            end
        end
    endtask

    // Wait a zero delay after each fork, because Icarus shares the frame of an automatic
    // task between calls and the child must copy its arguments before the next call.
    task automatic start_watch(input int index);
        fork
            watch_heat(index, heat_epoch[index], blow_ns - heated_ns[index]);
        join_none
        #0;
    endtask

    task automatic watch_heat(input int index, input int epoch, input real remaining_ns);
        #(remaining_ns);
        if (heating[index] && heat_epoch[index] == epoch) begin
            heating[index] = 1'b0;
            heated_ns[index] = blow_ns;
            blown[index] = 1'b1;
            blow(index);
        end
    endtask

    // Ramp to the blown value in ten steps, so that the current falls as in the fuse bench
    task automatic blow(input int index);
        real start_ohm;
        real final_ohm;
        start_ohm = fuse_ohm[index];
        final_ohm = (stop_ohm[index] > 0.0) ? stop_ohm[index] : blown_ohm;
        for (int step = 1; step <= 10; step++) begin
            #(ramp_ns / 10.0);
            fuse_ohm[index] = start_ohm + (final_ohm - start_ohm) * step / 10.0;
        end
    endtask

    always @(PGM or PUEN or PROG or A[1:0])
        update_program();

    // Follow a change of the bench's blown value in fuses that blew fully
    always @(blown_ohm)
        for (int index = 0; index < 128; index++)
            if (blown[index] && stop_ohm[index] <= 0.0)
                fuse_ohm[index] = blown_ohm;

    // Read: a fuse reads 1 below its trip resistance, a state read needs the cell at 1
    function automatic logic read_bit(input int row, input int position, input int group, input bit margin,
                                      input bit state_read, input logic [15:0] columns);
        int index;
        index = 16 * row + 4 * group + position;
        if (state_read) begin
            for (int member = 0; member < 4; member++)
                if (columns[4 * group + member] && powered_row == row && !state[16 * row + 4 * group + member])
                    return 1'b0;
            return PUEN && fuse_ohm[index] < field_trip_ohm;
        end
        return fuse_ohm[index] < (margin ? margin_trip_ohm : field_trip_ohm);
    endfunction

    // Access is the timer's SAE delay plus the later of the latch and DONE
    task automatic read_cycle(input int epoch);
        int          row;
        int          position;
        bit          margin;
        bit          state_read;
        logic [15:0] columns;
        logic [3:0]  data;
        bit          settled;

        row = A[4:2];
        position = A[1:0];
        #(sae_ns);
        if (read_epoch != epoch || !RE)
            return;
        margin = MARGIN;
        state_read = SRD;
        columns = PROG;
        settled = sae_ns >= ((wordline_ns > header_ns) ? wordline_ns : header_ns) + bitline_ns;
        for (int group = 0; group < 4; group++)
            data[group] = settled ? read_bit(row, position, group, margin, state_read, columns) : 1'bx;
        if (!settled)
            $warning("awakey_model: SAE at %0.2f ns fires before the bitline settles", sae_ns);
        fork
            begin
                #(latch_ns);
                if (read_epoch == epoch)
                    DOUT = data;
            end
            begin
                #(done_ns);
                if (read_epoch == epoch && RE)
                    DONE = 1'b1;
            end
        join_none
        #0;
    endtask

    always @(posedge RE) begin
        read_epoch++;
        fork
            read_cycle(read_epoch);
        join_none
    end

    always @(negedge RE) begin
        fork
            begin
                #(done_fall_ns);
                if (!RE)
                    DONE = 1'b0;
            end
        join_none
    end

endmodule
