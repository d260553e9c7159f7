* bhima-buffer gain change at mid-range: vout's kick and recovery
.param vdd=1.8 fast=1 to4=1
.param tchange=2u tend={fast ? 8u : 30u} tmax={fast ? 1n : 5n}
.param vbefore={to4 ? 0.4 : 0.2} vafter={to4 ? 0.2 : 0.4}
.csparam t0={tchange}
.csparam tset0={tend - 1u}
.csparam twin={tend}

* The gain pin and the input change together, as the SAR's controller does between acquisitions,
* so that vout stays at 0.8 V and only the change's own disturbance shows.
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vgain4 gain4 0 PWL(0 {(1 - to4)*vdd} {tchange} {(1 - to4)*vdd} {tchange+5n} {to4*vdd})
Vin vs 0 PWL(0 {vbefore} {tchange} {vbefore} {tchange+5n} {vafter})
Rs vs vin 10k
XBUF vdd 0 vin vout fast gain4 0 bhima_buffer   $ chop low: state 0
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

.tran {tmax} {tend} 0 {tmax}
.control
set num_threads=1
run

* KICK AND RECOVERY TO 0.4 MV
meas tran vpre avg v(vout) from=1u to=$&t0
let sig = v(vout)
let band = 0.4m
.include meas/recovery.inc
let kick = 1000*peak
let rec_us = 1e6*rec
if abs(vpre - 0.8) < 0.010
  if abs(vset - 0.8) < 0.010
    echo "kick_mv = $&kick"
    echo "recovery_us = $&rec_us"
  else
    echo "kick_mv = no_value (vout ends at $&vset V, not at 0.8 V)"
  end
else
  echo "kick_mv = no_value (vout starts at $&vpre V, not at 0.8 V)"
end
.endc
.end
