* Measurement (included in a deck's .control block): least-squares slope of y against x.
* In:  vectors x, y (same length, at least 3 points); real giveup = 0 or 1; variable figure, the
*      name the slope is printed under (set figure = gain).
* Out: slope, icpt (intercept), inl (largest residual from the line, mV), and the lines
*      "<figure> = <slope>" and "inl_mv = <inl>" (or "<figure> = no_value (...)" when giveup is 1
*      or x has no spread).
let mx = mean(x)
let my = mean(y)
let sxy = mean((x-mx)*(y-my))
let sxx = mean((x-mx)*(x-mx))
if sxx > 0
  let slope = sxy/sxx
else
  let slope = 0
  let giveup = 1
end
let icpt = my - slope*mx
let resid = abs(y - (slope*x + icpt))
let inl = vecmax(resid)*1000
if giveup > 0
  echo "$figure = no_value (the input did not sweep, or the output does not follow it)"
else
  echo "$figure = $&slope"
  echo "inl_mv = $&inl"
end
