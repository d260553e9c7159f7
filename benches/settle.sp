* bhima-buffer settling of a 0.4 V output step into 2 pF
.param vdd=1.8 fast=1 gain4=0 chop=0
.param vlo={gain4 ? 0.15 : 0.3} vhi={gain4 ? 0.25 : 0.5}
.csparam vmid={gain4 ? 0.2 : 0.4}
.param tstep=1u tend={fast ? 5u : 25u} tmax={fast ? 1n : 5n}   $ 4 us or 24 us after the step: a 150 ns tail shows

* The 0.4 mV band needs a tighter reltol than ngspice's default.
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vgain4 gain4 0 {gain4*vdd}
Vchop chop 0 {chop*vdd}
Vin vs 0 PWL(0 {vlo} {tstep} {vlo} {tstep+5n} {vhi})
Rs vs vin 10k
XBUF vdd 0 vin vout fast gain4 chop bhima_buffer
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

.tran {tmax} {tend} 0 {tmax}
.control
set num_threads=1
run
wrdata settle_wave.txt v(vout) v(vs) v(xbuf.pbias)

* 0.1% OF THE STEP FROM THE INPUT'S 50% POINT
* The final value is the mean of the last 1 us.
let tend = time[length(time)-1]
let tfin = tend - 1u
meas tran t50 when v(vs)=$&vmid rise=1
meas tran vstart avg v(vout) from=0.5u to=1u
let sig = v(vout)
let stepnom = 0.4
let band = 0.4m
.include meas/settle.inc

* PBIAS KICK AND DECAY
* Printed only. The output step reaches pbias through the second-stage load's gate-drain
* capacitance, and the bias's filter lets it relax: the kick is the largest move of pbias after the
* step, the decay the time from that peak until pbias stays within 1/e of it.
meas tran pbstart avg v(xbuf.pbias) from=0.5u to=1u
let pbdev = v(xbuf.pbias) - pbstart
let pbabs = abs(pbdev)
meas tran pbpeak max pbabs from=$&t50 to=$&tend
meas tran tpeak max_at pbabs from=$&t50 to=$&tend
let dev = pbabs
let lim = pbpeak/2.71828
let tfrom = tpeak
let tto = tend
.include meas/lastexit.inc
let pbkick = 1000*pbpeak
let pbdecay = (tlast - tpeak)*1e6
if abs(stepv - stepnom) < 0.01*abs(stepnom)
  echo "pbias_kick_mv = $&pbkick"
  echo "pbias_decay_us = $&pbdecay"
else
  echo "pbias_kick_mv = no_value (the output did not step)"
end
.endc
.end
