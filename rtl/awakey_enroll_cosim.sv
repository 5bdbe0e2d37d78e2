// Enrollment sequencer for ngspice d_cosim

`timescale 1ns/1ps

// d_cosim lists each vector MSB first, and the Icarus shim takes at most
// 32 bits a port. ERRORS and SKIPPED are therefore read one bit at a time
// through STATUS_SELECT (0 to 7 for ERRORS, 8 to 15 for SKIPPED).
module awakey_enroll_cosim (
    // CLK RST_N ENROLL KEY_RE KEY_A[4:0] DOUT[3:0] DONE STATUS_SELECT[3:0]
    input  logic [17:0] pins_in,
    // BUSY ENROLL_DONE ERRORS_ANY SKIPPED_ANY STATUS RE A[4:0] MARGIN SRD PGM PWSEN PUEN PROG[15:0]
    output logic [31:0] pins_out
);

    logic        busy;
    logic        enroll_done;
    logic [7:0]  errors;
    logic [7:0]  skipped;
    logic        re;
    logic [4:0]  address;
    logic        margin;
    logic        state_read;
    logic        program_enable;
    logic        power_enable;
    logic        pull_up_enable;
    logic [15:0] prog;
    logic [15:0] status_bits;
    logic        status;

    awakey_enroll sequencer (
        .CLK         (pins_in[17]),
        .RST_N       (pins_in[16]),
        .ENROLL      (pins_in[15]),
        .KEY_RE      (pins_in[14]),
        .KEY_A       (pins_in[13:9]),
        .DOUT        (pins_in[8:5]),
        .DONE        (pins_in[4]),
        .BUSY        (busy),
        .ENROLL_DONE (enroll_done),
        .ERRORS      (errors),
        .SKIPPED     (skipped),
        .RE          (re),
        .A           (address),
        .MARGIN      (margin),
        .SRD         (state_read),
        .PGM         (program_enable),
        .PWSEN       (power_enable),
        .PUEN        (pull_up_enable),
        .PROG        (prog)
    );

    // Status bit
    assign status_bits = {skipped, errors};
    assign status      = status_bits[pins_in[3:0]];

    assign pins_out = {busy, enroll_done, |errors, |skipped, status, re, address,
                       margin, state_read, program_enable, power_enable, pull_up_enable, prog};

endmodule
