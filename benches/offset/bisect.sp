* Awakey offset bisection

.control
set num_threads=1
save v(vdd) v(pwsb)
save v(@Q@) v(@QB@)

* bracket of the gate-series source, in volts
let lo = vector(@CELLS@)*0 - 0.5
let hi = vector(@CELLS@)*0 + 0.5
let mid = lo
let d = vector(@CELLS@)*0
let failures = 0

* Step -2 runs the low end, which must give Q = 1 in every cell, and step -1 the high end,
* which must give Q = 0. Each later step halves the bracket, 18 steps to 4 uV.
let step = -2
while step lt 18
  if step eq -1
    let mid = hi
  end
  if step ge 0
    let mid = (lo + hi)/2
  end
  let value@K@ = mid[@K@]
  alter @SOURCE@ dc = value@K@
  run
  let n = length(time) - 1
  let level = 0.5*v(vdd)[n]
  let d[@K@] = v(@Q@)[n] - v(@QB@)[n]

  * the PWSB edge, once
  if step eq -2
    let level_high = 0.9*v(vdd)[0]
    let level_low = 0.1*v(vdd)[0]
    meas tran pwsb_fall trig v(pwsb) val=$&level_high fall=1 targ v(pwsb) val=$&level_low fall=1
    let fall_ns = 1e9*pwsb_fall
    echo "pwsb_fall_ns = $&fall_ns"
  end

  * fail on a cell that has not decided by the end of the run
  let open = mean(abs(d) lt level)
  if open gt 0
    echo "error: cells undecided at step $&step"
    let failures = failures + 1
  end

  let ones = d gt 0
  if step eq -2
    if mean(ones) lt 1
      echo "error: a cell gives Q = 0 at the low end of the bracket"
      let failures = failures + 1
    end
  end
  if step eq -1
    if mean(ones) gt 0
      echo "error: a cell gives Q = 1 at the high end of the bracket"
      let failures = failures + 1
    end
  end
  if step ge 0
    let lo = ones*mid + (1 - ones)*lo
    let hi = ones*hi + (1 - ones)*mid
  end
  destroy all
  let step = step + 1
end

* flip point in mV, positive where the cell prefers 1
let flip = 1000*(lo + hi)/2
let cell@K@ = flip[@K@]
echo "cell@K@_mv = $&cell@K@"
let size@K@ = abs(flip[@K@])
echo "offset_mv = $&size@K@"
echo "offset_failures = $&failures"
.endc
