* Measurement (included in a deck's .control block, after a transient): the last time a
* deviation exceeds its limit within a window.
* In:  vector dev (>= 0, on the transient's time axis), real lim (> 0), reals tfrom and tto (the
*      window; samples outside it are not looked at).
* Out: tlast (time of the last sample in the window with dev > lim), found (1 if one was seen,
*      else 0 and tlast = tfrom).
* Vector operations, not a loop over the samples: a loop takes minutes on a run of 10^5 points.
let le_out = (dev gt lim)*(time ge tfrom)*(time le tto)
let found = vecmax(le_out)
let tlast = tfrom
if found > 0
  let tlast = vecmax(time*le_out)
end
