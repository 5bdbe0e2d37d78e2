* Awakey fuse bench model

* open the met2 neck devices
.control
altermod sky130_fd_pr__res_generic_m2 rsh=1e9
.endc

* Bench model, not product: 20 ohm until the current has been over 6 mA for 1 us in all,
* then the blown value V(RB) in kohm, reached over 10 ns so that the blow makes no spike
* in the neighbours. ACC counts microseconds over 6 mA, S ramps from 0 to 1 once ACC
* passes 1 and then holds.
.subckt awakey_fuse FT FB RB
.param rfresh=20 ithr=6m
BF FT FB I=V(FT,FB)/(rfresh+(1000*V(RB)-rfresh)*max(min(V(S),1.01),0))
BACC 0 ACC I=1m*0.5*(1+tanh((abs(V(FT,FB))/(rfresh+(1000*V(RB)-rfresh)*max(min(V(S),1.01),0))-ithr)/50u))
CACC ACC 0 1n
RACC ACC 0 1e10
BS 0 S I=100m*0.5*(1+tanh((V(ACC)-1)/5m))*0.5*(1+tanh((0.995-V(S))/2m))
CS S 0 1n
RS S 0 1e10
.ends awakey_fuse
