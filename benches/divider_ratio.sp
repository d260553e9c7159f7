* bhima_divider alone: DC ratio over the output range
.param gain4=0
Vout vout 0 dc 0.8

* TAP SELECT
* The switches carry no current here, so a fixed 1.8 V gate drive is enough at every corner.
Vg4 g4 0 {gain4*1.8}
Vg4b g4_b 0 {(1 - gain4)*1.8}
XDIV vout inn 0 g4 g4_b bhima_divider

.control
set num_threads=1
dc Vout 0.4 1.2 0.4
let x = v(vout)
let y = v(inn)

* OPEN OR SHORTED DIVIDER
* Only a tap stuck near either end gives no figure. A wrong tap is a working divider, whose ratio
* the rows must see.
let giveup = 0
if y[1] < 0.05*x[1] or y[1] > 0.95*x[1]
  let giveup = 1
end

* BEST-FIT SLOPE
set figure = ratio
.include meas/slope.inc
.endc
.end
