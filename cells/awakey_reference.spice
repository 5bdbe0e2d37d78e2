* Awakey read reference

.subckt awakey_reference VDD VSS VREF

* divide VDD by four
XRU0 VDD R3 VSS sky130_fd_pr__res_high_po w=2.85 l=170 $ 19.5 kohm, 23 uA at 1.8 V; keeper width so the sheet tracks
XRU1 R3 R2 VSS sky130_fd_pr__res_high_po w=2.85 l=170 $ equal unit
XRU2 R2 VREF VSS sky130_fd_pr__res_high_po w=2.85 l=170 $ equal unit
XRU3 VREF VSS VSS sky130_fd_pr__res_high_po w=2.85 l=170 $ equal unit

* hold VREF while four latches fire
XCD0 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.85 pF each, 18.5 pF keeps the kick under 4 mV at ff_hot
XCD1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD7 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD8 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
XCD9 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as CD0
.ends awakey_reference
