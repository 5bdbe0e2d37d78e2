Toy offset bisection
.include @NETLIST@

Vdd vdd 0 1.8
Vpwsb pwsb 0 PWL(0 1.8 5n 1.8 6n 0)
XDUT vdd pwsb toy_group

.tran 20p 30n 0 0.1n
.include bisect.sp
.end
