.subckt case A B
C0 A B 1f
.ends case
