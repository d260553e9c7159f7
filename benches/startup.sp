* bhima-buffer bias start-up from a supply ramp
.param vdd=1.7 fast=1 ramp=100u
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vmeterb vdd vdd_b dc 0

* A logic high on the mode pin follows the supply.
Vfast fsrc 0 PWL(0 0 {ramp} {fast*vdd})
Rfast fsrc fast 1k
Vgain4 gain4 0 0
Vchop chop 0 0
Vin vs 0 PWL(0 0 {ramp} 0.4)
Rs vs vin 10k

* LEAVES AS IN BHIMA_BUFFER
* XBIAS's supply runs through the meter Vmeterb, so that its own current can be read.
XMODE vdd 0 fast fm fm_b bhima_mode
XGAIN vdd 0 gain4 g4 g4_b bhima_mode
XCHOP vdd 0 chop c c_b bhima_mode
XBIAS vdd_b 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin inn vout pbias fm fm_b g4 g4_b c c_b bhima_core
XDIV  vout inn 0 g4 g4_b bhima_divider
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* THERMAL VOLTAGE AT THE RUN'S TEMPERATURE
Bvt vt 0 V = 1.380649e-23*(temper+273.15)/1.602176634e-19

* CORE RESISTOR REPLICA
* One segment of the core's string at 1 uA gives R at the run's corner and temperature. It must
* keep the cell's segment length and count.
Irep 0 nrep dc 1u
XRrep nrep 0 0 sky130_fd_pr__res_high_po_0p69 l=36

* Power-up starts from every node at 0 V with no operating point (uic). Gear integration is used
* because the trapezoidal rule rang +-7% on the metered current at each step of the ramp, which alone
* kept it outside the 5% band until 100 us.
.options method=gear
.tran 50n {ramp+200u} 0 200n uic
.control
set num_threads=1
save v(vdd) v(vout) v(vin) i(Vmeterb) v(xbias.su) v(xbias.nr) v(vt) v(nrep)
run
let ib = i(Vmeterb)

* FINAL VALUES, LAST 20 US
let tend = time[length(time)-1]
let twindow = tend - 20u
meas tran ifinal avg ib from=$&twindow to=$&tend
meas tran vsu avg v(xbias.su) from=$&twindow to=$&tend
meas tran vdfinal avg v(vdd) from=$&twindow to=$&tend
meas tran vofinal avg v(vout) from=$&twindow to=$&tend
meas tran vifinal avg v(vin) from=$&twindow to=$&tend
meas tran vr avg v(xbias.nr) from=$&twindow to=$&tend
let vtherm = v(vt)[length(time)-1]
let rcore = 8*v(nrep)[length(time)-1]/1u

* LAST EXIT FROM THE 5% BAND
let dev = abs(ib - ifinal)
let lim = 0.05*abs(ifinal)
let tfrom = 0
let tto = tend
.include meas/lastexit.inc
let tus = tlast*1e6

* WORKING BIAS
* No figure unless the core obeys the constant-gm law, the injector is off (su under 10% of vdd,
* so XMSU's Vgs is below -0.3 V) and vout is within 10 mV of 2 vin. A dead core leaves v(nr) at 0.
* The law is I0 R = n Vt ln K at the run's temperature. With MN2's body at vss, n in weak inversion
* is the subthreshold slope factor over MN2's body-effect factor, 1 to about 1.4, and moderate
* inversion raises it (EKV: x1.4 at IC = 1 in MN1). The band 1 to 2 admits weak to moderate
* inversion and refuses a core that is still starting (n under 1) or runs away (over 2).
let nslope = vr/(vtherm*ln(4))
let sushare = vsu/vdfinal
let verr = abs(vofinal - 2*vifinal)
if nslope >= 1 & nslope <= 2
  if sushare < 0.1
    if verr < 0.010
      echo "start_us = $&tus"
    else
      echo "start_us = no_value (vout $&vofinal V, not within 10 mV of 2 vin)"
    end
  else
    echo "start_us = no_value (the start-up signal su is at $&vsu V: the injector is still on)"
  end
else
  echo "start_us = no_value (I0 R = $&vr V, $&nslope Vt ln 4)"
end

* CURRENTS
* iu_ua is the bias block's current less the core's two legs, so it includes the start-up
* detector's idle current (tens of nA).
let ibua = ifinal*1e6
let i0ua = vr/rcore*1e6
let iuua = ibua - 2*i0ua
let vrmv = vr*1e3
echo "ibias_ua = $&ibua"
echo "i0_ua = $&i0ua"
echo "iu_ua = $&iuua"
echo "vr_mv = $&vrmv"
echo "n_slope = $&nslope"
.endc
.end
