* Awakey macro bench: time-step governor for the power-ups
* ngspice's charge tolerance (chgtol, 10 fC) is far above a cell node's charge, so the
* truncation error never limits the step on a pair; a near-balanced pair then regenerates in
* steps of nanoseconds, the trapezoidal rule rings (Q-QB changes sign every step) and the
* pair settles either way, or not for 200 ns. For 7 ns after each rise of node pwsen a
* 1.4 GHz sine on a 1 nF capacitor holds the step near 50 ps; it loads no circuit node.
* tests/macro/run.sh holds a cell 1 or 5 nA off balance either way and checks that it decides
* as a run at 5 ps steps does. chgtol 1e-15 instead cost 41% more iterations over the first
* 15 us of the bench, the governor 2%.
BGOVIN gov_in 0 V=V(pwsen)
RGOV gov_in gov_lag 12k
CGOV1 gov_lag 0 1p
BGOV gov 0 V=max((V(gov_in)-V(gov_lag))/{vdd}-0.5,0)*sin(8.796e9*time)
CGOV2 gov 0 1n
