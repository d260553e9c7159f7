* bhima_divider alone: DC ratio over the output range
Vout vout 0 dc 0.8
XDIV vout fb 0 bhima_divider
.control
set num_threads=1
dc Vout 0.4 1.2 0.4
let x = v(vout)
let y = v(fb)

* OPEN OR SHORTED DIVIDER
let giveup = 0
if abs(y[1] - x[1]/2) > 0.05*x[1]
  let giveup = 1
end

* BEST-FIT SLOPE
set figure = ratio
.include meas/slope.inc
.endc
.end
