* bhima_bias alone: unit current Iu after power-up, into the gates that pbias drives in the buffer
.param vdd=1.8 fast=1
Vdd vdd 0 PWL(0 0 10u {vdd})

* MODE INPUTS
* fm and fm_b as the mode receiver gives them, each through 1 kOhm, rising with the supply.
Vfm fms 0 PWL(0 0 10u {fast*vdd})
Rfm fms fm 1k
Vfmb fmbs 0 PWL(0 0 10u {(1 - fast)*vdd})
Rfmb fmbs fm_b 1k

XBIAS vdd 0 fm fm_b pbias bhima_bias

* PBIAS LOAD
* The core's tail (4 x 5 units), second-stage load (6 x 10 units) and replica (1 unit), 81 units
* of w=4 l=2 in all. Their drains are held at pbias, so each unit copies half of the diode's current
* exactly, and the meter takes their sum.
Edrain dcopy 0 pbias 0 1
Vmeter dcopy dload dc 0
XLT1 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XLT2 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XLT3 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XLT4 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XLL1 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XLL2 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XLL3 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XLL4 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XLL5 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XLL6 dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XLR dload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* THERMAL VOLTAGE AND CORE RESISTOR AT THE RUN'S CORNER
Bvt vt 0 V = 1.380649e-23*(temper+273.15)/1.602176634e-19
Irep 0 nrep dc 1u
XRrep nrep 0 0 sky130_fd_pr__res_high_po_0p69 l=36

* Power-up from every node at 0 V (uic), with gear integration as in the start-up bench.
.options method=gear
.tran 50n 60u 0 200n uic
.control
set num_threads=1
save v(pbias) i(Vmeter) v(xbias.nr) v(xbias.su) v(vdd) v(vt) v(nrep)
run
let iload = -i(Vmeter)

* SETTLED VALUES, LAST 10 US IN TWO HALVES
meas tran ifirst avg iload from=50u to=55u
meas tran isecond avg iload from=55u to=60u
meas tran vr avg v(xbias.nr) from=50u to=60u
meas tran vsu avg v(xbias.su) from=50u to=60u
meas tran vdfinal avg v(vdd) from=50u to=60u
let vtherm = v(vt)[length(time)-1]
let rcore = 8*v(nrep)[length(time)-1]/1u

* WORKING BIAS
* No figure unless the core obeys the constant-gm law I0 R = n Vt ln 4 with n within 1 to 2 (a
* dead core leaves nr at 0), the start-up injector is off (su under 10% of vdd) and the current no
* longer moves (the two halves within 1%).
let nslope = vr/(vtherm*ln(4))
let sushare = vsu/vdfinal
let drift = abs(isecond - ifirst)/max(abs(isecond), 1e-12)
let unitua = isecond/81*1e6
let iuua = 2*unitua
let i0ua = vr/rcore*1e6
if nslope >= 1 & nslope <= 2 & sushare < 0.1 & drift < 0.01
  echo "iu_ua = $&iuua"
  echo "unit_ua = $&unitua"
  echo "i0_ua = $&i0ua"
  echo "n_slope = $&nslope"
else
  echo "iu_ua = no_value (I0 R = $&vr V, n = $&nslope, su at $&vsu V, drift $&drift)"
  echo "unit_ua = no_value"
  echo "i0_ua = no_value"
  echo "n_slope = no_value"
end
.endc
.end
