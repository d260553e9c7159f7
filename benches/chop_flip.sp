* bhima-buffer chop flip at mid-range: vout's kick and recovery
.param vdd=1.8 fast=1 gain4=0 to1=1
.param vin={gain4 ? 0.2 : 0.4}
.param tchange=2u tend={fast ? 8u : 30u} tmax={fast ? 1n : 5n}
.csparam gnom={gain4 ? 4 : 2}
.csparam vin_c={vin}
.csparam up={to1}
.csparam t0={tchange}
.csparam tset0={tend - 1u}
.csparam twin={tend}
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vgain4 gain4 0 {gain4*vdd}
Vchop csrc 0 PWL(0 {(1 - to1)*vdd} {tchange} {(1 - to1)*vdd} {tchange+5n} {to1*vdd})
Rchop csrc chop 1k
Vin vs 0 dc {vin}
Rs vs vin 10k
XBUF vdd 0 vin vout fast gain4 chop bhima_buffer
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

.tran {tmax} {tend} 0 {tmax}
.control
set num_threads=1
set goingup = 0
if up > 0.5
  set goingup = 1
end

* KNOWN ANSWER
* The offset at the op-amp's inputs before and after the flip, from two operating points of the
* same draw (the chop source's starting level is swapped for the second): a settled flip moves
* vout by -G times the change.
op
let vos = v(vin) - v(xbuf.inn)
set vosbefore = "$&vos"
if $goingup > 0
  alterparam to1 = 0
else
  alterparam to1 = 1
end
reset
op
let vos = v(vin) - v(xbuf.inn)
set vosafter = "$&vos"
alterparam to1 = $goingup
reset

* FLIP: KICK AND RECOVERY TO 0.4 MV
run
meas tran vpre avg v(vout) from=1u to=$&t0
let sig = v(vout)
let band = 0.4m
.include meas/recovery.inc
let kick = 1000*peak
let rec_us = 1e6*rec
let step = 1000*(vset - vpre)
let expect = -1000*gnom*($vosafter - $vosbefore)
let miss = abs(step - expect)
* The known answer holds to 10%, or to 0.2 mV where the draw's offsets nearly agree.
let allowed = 0.2
if 0.1*abs(expect) > allowed
  let allowed = 0.1*abs(expect)
end
if abs(vpre - gnom*vin_c) > 0.025*gnom
  echo "kick_mv = no_value (vout starts at $&vpre V)"
else
  if miss > allowed
    echo "kick_mv = no_value (the flip moved vout by $&step mV, its offsets ask for $&expect mV)"
  else
    echo "kick_mv = $&kick"
    echo "recovery_us = $&rec_us"
    echo "step_mv = $&step"
  end
end
.endc
.end
