* Test case (written for the test, not a bench): the core inputs swapped (positive feedback).
* bhima-buffer loop bench: loop gain and phase margin of the gain-2 loop by Tian's method.
* The leaves are wired exactly as in bhima_buffer (a test compares this wiring with that cell),
* except that the probe Vprobe / Iprobe breaks the loop between the core's output (vx) and the node
* of the divider and the 2 pF load (vout) (DR-2). Two AC runs: a series voltage injection, then a
* shunt current injection at vx; T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(vx)/v(vout), Ti = (1-i)/i
* with i the current from vx into the load side.
.param vdd=1.8 fast=1
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vgain4 gsrc 0 0
Rgain4 gsrc gain4 1k
Vchop csrc 0 0
Rchop csrc chop 1k
Vin vs 0 dc 0.4
Rs vs vin 10k
* --- leaves as in bhima_buffer (instance names and ports kept); XCORE's output is vx here
XMODE vdd 0 fast fm fm_b bhima_mode
XGAIN vdd 0 gain4 g4 g4_b bhima_mode
XCHOP vdd 0 chop c c_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 inn vin vx pbias fm fm_b g4 g4_b c c_b bhima_core
XDIV  vout inn 0 g4 g4_b bhima_divider
* --- Tian probe
Vprobe vx vout dc 0 ac 1
Iprobe 0 vx dc 0 ac 0
* SAR sampling capacitor, 2 pF: cap_mim_m3_1 31.5 x 31.5 um
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.control
set num_threads=1
op
let vo = v(vout)
let vi = v(vin)
ac dec 50 1 1g
let tv = -v(vx)/v(vout)
alter @Iprobe[acmag] = 1
alter @Vprobe[acmag] = 0
ac dec 50 1 1g
let il = i(Vprobe)
let ti = (1-il)/il
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
meas ac a0db find tdb at=1
let pm = 180 + phu
* working circuit: the operating point holds vout within 10 mV of 2 vin, else no value
if abs(op1.vo - 2*op1.vi) < 0.010
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf"
  echo "loop_gain_db = $&a0db"
else
  echo "pm_deg = no_value (operating point: vout $&op1.vo V at vin $&op1.vi V)"
end
.endc
.end
