* Measurement (included in a deck's .control block, after a transient): settling time of a step.
* In:  vector sig (the output), real t50 (the input's 50% point), real tfin (start of the window
*      that gives the final value, which ends at the run's end), real vstart (the value before the
*      step), real stepnom (the nominal step, V), real band (the error band, V).
* Out: vfinal, stepv, ts_us, and the line "settle_us = <ts_us>": the time from t50 until sig stays
*      within +-band of vfinal. No value unless the step is stepnom +- 1% (a stuck or dead output)
*      and sig was seen outside the band after t50.
let tend = time[length(time)-1]
meas tran vfinal avg sig from=$&tfin to=$&tend
let stepv = vfinal - vstart
let dev = abs(sig - vfinal)
let lim = band
let tfrom = t50
let tto = tend
.include lastexit.inc
let ts_us = (tlast - t50)*1e6
if abs(stepv - stepnom) < 0.01*abs(stepnom)
  if found > 0
    echo "settle_us = $&ts_us"
  else
    echo "settle_us = no_value (the output was never outside the band after the step)"
  end
else
  echo "settle_us = no_value (the output stepped $&stepv V, not $&stepnom V +- 1%)"
end
