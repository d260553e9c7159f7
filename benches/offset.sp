* bhima-buffer input offset
.param vdd=1.8 fast=1 gain4=0
.param vin={gain4 ? 0.2 : 0.4}
.csparam gnom={gain4 ? 4 : 2}
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vgain4 gain4 0 {gain4*vdd}
Vin vs 0 dc {vin}
Rs vs vin 10k
XBUF vdd 0 vin vout fast gain4 bhima_buffer
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF
* The KLU solver, because with the sparse solver the receivers' logic made Newton fail at every
* point, and the gmin-stepping fallback once landed on a false solution.
.options klu
.control
set num_threads=1
op

* OFFSET AT THE OP-AMP'S INPUTS
* The loop's finite gain adds vout/A, the same in every sample, which the rows' sigma removes.
let vos = (v(vin) - v(xbuf.inn))*1000
let vo = v(vout)
* A working circuit holds vout within the gain times 25 mV of 0.8 V.
if abs(vo - 0.8) < 0.025*gnom
  echo "vos_mv = $&vos"
else
  echo "vos_mv = no_value (vout $&vo V)"
end
.endc
.end
