* bhima-buffer model bench: loop gain and feedback factor
.param vdd=1.8 fast=1 vin=0.4
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vgain4 gain4 0 0
Vchop chop 0 0
Vin vs 0 dc {vin}
Rs vs vin 10k

* LEAVES AS IN BHIMA_BUFFER, PROBE ON THE CORE'S OUTPUT
XMODE vdd 0 fast fm fm_b bhima_mode
XGAIN vdd 0 gain4 g4 g4_b bhima_mode
XCHOP vdd 0 chop c c_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin inn vx pbias fm fm_b g4 g4_b c c_b bhima_core
XDIV  vout inn 0 g4 g4_b bhima_divider
Vprobe vx vout dc 0 ac 1
Iprobe 0 vx dc 0 ac 0

* pbias is held in AC, so that its path from vout (the load's gate-drain capacitance) stays out of
* the op-amp's and the divider's figures. It leaves the operating point alone.
CHOLD pbias vdd 1
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

.control
set num_threads=1
op
let vo = v(vout)
let vi = v(vin)
let vdiff = v(vin) - v(inn)
let idiv = i(Vprobe)
set okop = 0
if abs(vo - 2*vi) < 0.010
  set okop = 1
end
echo "op_vout = $&vo"
echo "op_vin_fb = $&vdiff"
echo "op_idiv = $&idiv"
.include meas/tian.inc

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat tl v(vin) v(inn) v(vout)

* CLOSED LOOP, INPUT DRIVEN
* Driving the input with the loop closed shows inn taking part of its charge from vin through the pair.
alter @Iprobe[acmag] = 0
alter @Vprobe[acmag] = 0
alter @Vin[acmag] = 1
ac dec 50 1 1g
wrdata closed.dat v(vin) v(inn) v(vout)
.endc
.end
