* Test of benches/meas/slope.inc: y = 2.004 x + 0.01 exactly (an ideal source: test only), swept
* as the gain bench sweeps vin. Known answer: gain = 2.004, inl_mv = 0.
Vin vs 0 dc 0.4
E1 vout 0 vs 0 2.004
V1 vout2 vout 0.01
R1 vout2 0 1k
.control
set num_threads=1
dc Vin 0.2 0.6 0.005
let x = v(vs)
let y = v(vout2)
let giveup = 0
set figure = gain
.include ../../benches/meas/slope.inc
.endc
.end
