* Toy header group for the offset bench tests: four cells on BSIM4 default models, each with a built-in
* source in the gate of its QB inverter, so that the flip point of the Q side is known

.model toy_nfet nmos level=54
.model toy_pfet pmos level=54

.subckt toy_group VDD PWSB
* cell 0, built-in +5 mV
M0 x0_vc PWSB VDD VDD toy_pfet w=1u l=0.5u
M1 VSS x0_qb x0_q VSS toy_nfet w=0.42u l=0.5u
M2 x0_q x0_qb x0_vc VDD toy_pfet w=0.42u l=0.5u
Vbuilt0 x0_built x0_q dc 0.005
M3 x0_qb x0_built VSS VSS toy_nfet w=0.42u l=0.5u
M100 x0_vc x0_built x0_qb VDD toy_pfet w=0.42u l=0.5u
M101 x0_q PWSB VSS VSS toy_nfet w=0.42u l=0.5u
M102 x0_qb PWSB VSS VSS toy_nfet w=0.42u l=0.5u
C0 x0_q VSS 2f
C1 x0_qb VSS 2f
C50 x0_vc VSS 5f
* cell 1, built-in -3 mV
M4 x1_vc PWSB VDD VDD toy_pfet w=1u l=0.5u
M5 VSS x1_qb x1_q VSS toy_nfet w=0.42u l=0.5u
M6 x1_q x1_qb x1_vc VDD toy_pfet w=0.42u l=0.5u
Vbuilt1 x1_built x1_q dc -0.003
M7 x1_qb x1_built VSS VSS toy_nfet w=0.42u l=0.5u
M104 x1_vc x1_built x1_qb VDD toy_pfet w=0.42u l=0.5u
M105 x1_q PWSB VSS VSS toy_nfet w=0.42u l=0.5u
M106 x1_qb PWSB VSS VSS toy_nfet w=0.42u l=0.5u
C2 x1_q VSS 2f
C3 x1_qb VSS 2f
C52 x1_vc VSS 5f
* cell 2, built-in +0.5 mV
M8 x2_vc PWSB VDD VDD toy_pfet w=1u l=0.5u
M9 VSS x2_qb x2_q VSS toy_nfet w=0.42u l=0.5u
M10 x2_q x2_qb x2_vc VDD toy_pfet w=0.42u l=0.5u
Vbuilt2 x2_built x2_q dc 0.0005
M11 x2_qb x2_built VSS VSS toy_nfet w=0.42u l=0.5u
M108 x2_vc x2_built x2_qb VDD toy_pfet w=0.42u l=0.5u
M109 x2_q PWSB VSS VSS toy_nfet w=0.42u l=0.5u
M110 x2_qb PWSB VSS VSS toy_nfet w=0.42u l=0.5u
C4 x2_q VSS 2f
C5 x2_qb VSS 2f
C54 x2_vc VSS 5f
* cell 3, built-in -12 mV
M12 x3_vc PWSB VDD VDD toy_pfet w=1u l=0.5u
M13 VSS x3_qb x3_q VSS toy_nfet w=0.42u l=0.5u
M14 x3_q x3_qb x3_vc VDD toy_pfet w=0.42u l=0.5u
Vbuilt3 x3_built x3_q dc -0.012
M15 x3_qb x3_built VSS VSS toy_nfet w=0.42u l=0.5u
M112 x3_vc x3_built x3_qb VDD toy_pfet w=0.42u l=0.5u
M113 x3_q PWSB VSS VSS toy_nfet w=0.42u l=0.5u
M114 x3_qb PWSB VSS VSS toy_nfet w=0.42u l=0.5u
C6 x3_q VSS 2f
C7 x3_qb VSS 2f
C56 x3_vc VSS 5f
Rground VSS 0 1
.ends toy_group
