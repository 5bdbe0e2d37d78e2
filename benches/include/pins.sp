* Awakey pin buffers

* Logic reaches the macro's pins through kit buffers on the logic supply VDDL.
.subckt awakey_pin_buffers VDDL VSS RE_IN A0_IN A1_IN A2_IN A3_IN A4_IN MARGIN_IN SRD_IN PGM_IN PWSEN_IN PUEN_IN PROG0_IN PROG1_IN PROG2_IN PROG3_IN PROG4_IN PROG5_IN PROG6_IN PROG7_IN PROG8_IN PROG9_IN PROG10_IN PROG11_IN PROG12_IN PROG13_IN PROG14_IN PROG15_IN RE A0 A1 A2 A3 A4 MARGIN SRD PGM PWSEN PUEN PROG0 PROG1 PROG2 PROG3 PROG4 PROG5 PROG6 PROG7 PROG8 PROG9 PROG10 PROG11 PROG12 PROG13 PROG14 PROG15
XB_RE RE_IN VSS VSS VDDL VDDL RE sky130_fd_sc_hd__buf_2
XB_A0 A0_IN VSS VSS VDDL VDDL A0 sky130_fd_sc_hd__buf_2
XB_A1 A1_IN VSS VSS VDDL VDDL A1 sky130_fd_sc_hd__buf_2
XB_A2 A2_IN VSS VSS VDDL VDDL A2 sky130_fd_sc_hd__buf_2
XB_A3 A3_IN VSS VSS VDDL VDDL A3 sky130_fd_sc_hd__buf_2
XB_A4 A4_IN VSS VSS VDDL VDDL A4 sky130_fd_sc_hd__buf_2
XB_MARGIN MARGIN_IN VSS VSS VDDL VDDL MARGIN sky130_fd_sc_hd__buf_2
XB_SRD SRD_IN VSS VSS VDDL VDDL SRD sky130_fd_sc_hd__buf_2
XB_PGM PGM_IN VSS VSS VDDL VDDL PGM sky130_fd_sc_hd__buf_2
XB_PWSEN PWSEN_IN VSS VSS VDDL VDDL PWSEN sky130_fd_sc_hd__buf_2
XB_PUEN PUEN_IN VSS VSS VDDL VDDL PUEN sky130_fd_sc_hd__buf_2
XB_PROG0 PROG0_IN VSS VSS VDDL VDDL PROG0 sky130_fd_sc_hd__buf_2
XB_PROG1 PROG1_IN VSS VSS VDDL VDDL PROG1 sky130_fd_sc_hd__buf_2
XB_PROG2 PROG2_IN VSS VSS VDDL VDDL PROG2 sky130_fd_sc_hd__buf_2
XB_PROG3 PROG3_IN VSS VSS VDDL VDDL PROG3 sky130_fd_sc_hd__buf_2
XB_PROG4 PROG4_IN VSS VSS VDDL VDDL PROG4 sky130_fd_sc_hd__buf_2
XB_PROG5 PROG5_IN VSS VSS VDDL VDDL PROG5 sky130_fd_sc_hd__buf_2
XB_PROG6 PROG6_IN VSS VSS VDDL VDDL PROG6 sky130_fd_sc_hd__buf_2
XB_PROG7 PROG7_IN VSS VSS VDDL VDDL PROG7 sky130_fd_sc_hd__buf_2
XB_PROG8 PROG8_IN VSS VSS VDDL VDDL PROG8 sky130_fd_sc_hd__buf_2
XB_PROG9 PROG9_IN VSS VSS VDDL VDDL PROG9 sky130_fd_sc_hd__buf_2
XB_PROG10 PROG10_IN VSS VSS VDDL VDDL PROG10 sky130_fd_sc_hd__buf_2
XB_PROG11 PROG11_IN VSS VSS VDDL VDDL PROG11 sky130_fd_sc_hd__buf_2
XB_PROG12 PROG12_IN VSS VSS VDDL VDDL PROG12 sky130_fd_sc_hd__buf_2
XB_PROG13 PROG13_IN VSS VSS VDDL VDDL PROG13 sky130_fd_sc_hd__buf_2
XB_PROG14 PROG14_IN VSS VSS VDDL VDDL PROG14 sky130_fd_sc_hd__buf_2
XB_PROG15 PROG15_IN VSS VSS VDDL VDDL PROG15 sky130_fd_sc_hd__buf_2
.ends awakey_pin_buffers
