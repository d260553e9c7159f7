* Test of benches/meas/betafit.inc: R1 = R2 = 200k, Cf = 0.5p, C_fb = 0.4p (ideal elements: test only).
* Known answer: cfb_cf = 0.8.
Vout vout 0 dc 0 ac 1
R1 vout fb 200k
Cf vout fb 0.5p
R2 fb 0 200k
Cfb fb 0 0.4p
.control
set num_threads=1
ac dec 50 1 1g
let vfb = v(fb)
let vvout = v(vout)
let fit_from = 2e7
let fit_to = 6e7
.include ../../benches/meas/betafit.inc
.endc
.end
