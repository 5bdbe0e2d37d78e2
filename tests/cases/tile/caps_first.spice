* tile with known wire capacitance
.subckt awakey_tile VDD VSS BL4 BL5 BL6 BL7 IN_LOW4 IN_LOW5 IN_LOW6 IN_LOW7 WL1 PWSB1 HT_1_1 FB_1_1_0 FB_1_1_1 FB_1_1_2 FB_1_1_3
X0 BL4 WL1 FB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 BL4 VSS 3f
C1 BL5 VSS 6e-15
C2 BL5 BL4 3e-15
C3 BL6 VSS 1.5e-15
C4 BL7 VSS 0.003p
C5 IN_LOW4 VSS 12f
C6 IN_LOW5 VSS 2f
C7 IN_LOW6 VSS 3f
C8 IN_LOW7 VSS 0.5f
C9 WL1 VSS 30f
C10 WL1 BL4 1.5f
C11 PWSB1 VSS 45f
C12 HT_1_1 VSS 200f
C13 FB_1_1_0 VSS 20f
C14 FB_1_1_1 VSS 30f
C15 FB_1_1_2 VSS 25f
C16 FB_1_1_3 VSS 21f
.ends awakey_tile
