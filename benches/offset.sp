* bhima-buffer input offset in both chop states
.param vdd=1.8 fast=1 gain4=0
.param vin={gain4 ? 0.2 : 0.4}
.param chop=0 chop_open=0
.csparam gnom={gain4 ? 4 : 2}
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vgain4 gain4 0 {gain4*vdd}
Vchop csrc 0 {chop*vdd}
Rchop csrc chop {1k + chop_open*1e15}
Vin vs 0 dc {vin}
Rs vs vin 10k
XBUF vdd 0 vin vout fast gain4 chop bhima_buffer
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF
* The KLU solver, because with the sparse solver the receivers' logic made Newton fail at every
* point, and the gmin-stepping fallback once landed on a false solution. The open pin is compared
* with state 0 to 10 uV, so the operating points are solved well below that.
.options klu reltol=1e-6 vntol=1e-9
.control
set num_threads=1

* OFFSET AT THE OP-AMP'S INPUTS, STATE 0, STATE 1 AND PIN OPEN
* The three operating points share the sample's mismatch draw. Each op makes a new plot, so each
* result is kept in a variable. The loop's finite gain adds vout/A, the same in every sample,
* which the rows' sigma removes. A working circuit holds vout within the gain times 25 mV of 0.8 V.
set okay = 1
op
let vos = (v(vin) - v(xbuf.inn))*1000
let vo = v(vout)
set vos0 = "$&vos"
set vo0 = "$&vo"
if abs(vo - 0.8) > 0.025*gnom
  set okay = 0
end
alterparam chop = 1
reset
op
let vos = (v(vin) - v(xbuf.inn))*1000
let vo = v(vout)
set vos1 = "$&vos"
set vo1 = "$&vo"
if abs(vo - 0.8) > 0.025*gnom
  set okay = 0
end
alterparam chop = 0
alterparam chop_open = 1
reset
op
let vos = (v(vin) - v(xbuf.inn))*1000
let vo = v(vout)
set vosopen = "$&vos"
set voopen = "$&vo"
if abs(vo - 0.8) > 0.025*gnom
  set okay = 0
end

* The chopped offset is the mean of the two states, which the SAR's average of a pair sees.
let vchop = ($vos0 + $vos1)/2
let open_uv = 1000*abs($vosopen - $vos0)
if $okay > 0
  echo "vos_mv = $vos0"
  echo "vos1_mv = $vos1"
  echo "vos_chop_mv = $&vchop"
  echo "open_diff_uv = $&open_uv"
else
  echo "vos_mv = no_value (vout $vo0 V, $vo1 V in state 1, $voopen V with the chop pin open)"
  echo "vos1_mv = no_value"
  echo "vos_chop_mv = no_value"
  echo "open_diff_uv = no_value"
end
.endc
.end
