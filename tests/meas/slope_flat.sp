* Test of benches/meas/slope.inc with a garbled input: the output does not follow (the deck's
* check sets giveup). Known answer: gain = no_value.
Vin vs 0 dc 0.4
V1 vout 0 0.8
.control
set num_threads=1
dc Vin 0.2 0.6 0.005
let x = v(vs)
let y = v(vout)
let giveup = 1
set figure = gain
.include ../../benches/meas/slope.inc
.endc
.end
