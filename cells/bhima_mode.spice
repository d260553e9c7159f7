.subckt bhima_mode vdd vss fast fm fm_b

* fast high gives fm = vdd and fm_b = 0 (fast mode); fast low or open gives fm = 0 and fm_b = vdd.
* The NOR pair takes its blocking inputs from fm and fm_b themselves, through a low-threshold sense
* inverter and a slow NMOS pull-down, so the outputs break before they make. Diffusion areas: single
* finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

* PULL-DOWN
* An open pin selects low power. The 4-stack acts as one 0.42 x 64 um NMOS: it takes an open pin
* with 1 pF on it from vdd to the low state in 1.2-1.9 us, and a driver holding the pin high feeds it
* 0.97 uA at 1.9 V, ff, 85 C (0.90 uA at tt). l=16, because the ss model of the 0.42/20 bin stops
* ngspice (Pclm < 0).
XPD1 fast vdd pd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD2 pd1 vdd pd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD3 pd2 vdd pd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD4 pd3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SCHMITT TRIGGER
* x = NOT fast. At vdd/2 only one feedback path conducts (N3-N1 with x high, P1-P3 with x low). The
* long N1 and the near-threshold P3 hold that current to a few uA, and x stays at a rail, so the
* logic after it draws no crowbar current.
XP1 sp fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ wide P stack lifts the falling threshold toward vdd/2-0.15; P3 self-limits the crowbar
XP2 x fast sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch device; wide with P1 so the P stack balances the N stack
XN2 x fast sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ switch device, only discharges the next gates
XN1 sn fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long: limits the N3-N1 crowbar at vdd/2 (1.3-4.2 uA over corners); ratio to N3 sets the rising threshold ~vdd/2+0.15
XP3 sp x vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak feedback (pulls sp toward |Vtp| while x low): falling threshold ~vdd/2-0.17; near-off at vdd/2: 0.01-1.6 uA over corners
XN3 sn x vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ feedback, pulls sn up while x high: raises the rising threshold

* INPUT BUFFER
XPI xi x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ min logic, P 2x N for a mid threshold
XNI xi x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min logic

* FM SIDE
* na = NOR(x, db): fast, once fm_b is seen low.
XPA1 ma x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR series PMOS, 2x for the stack
XPA2 na db ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR series PMOS
XNA1 na x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR parallel NMOS, min
XNA2 na db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR parallel NMOS, min
XPA3 ba na vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ pre-driver, taper ~4 to the output stage
XNA3 ba na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pre-driver
XPA4 fm ba vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ driver: ~1-2 ns edges into 0.3 pF
XNA4 fm ba vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ driver: ~1-2 ns edges into 0.3 pF
* fm must be well below vdd/3 before fm_b may rise.
XPA5 sa fm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak P: low threshold, fm must be near 0 before da falls
XNA5 sa fm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong N: low threshold
* da follows fm, delayed on its falling edge: that edge is the dead time before fm_b rises.
XPA6 da sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ fast rise: block fm_b at once when fm rises
XNA6 da sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ slow fall: sets the dead time (few ns)

* FM_B SIDE
* nb = NOR(xi, da): low power, once fm is seen low.
XPB1 mb xi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR series PMOS, 2x for the stack
XPB2 nb da mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR series PMOS
XNB1 nb xi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR parallel NMOS, min
XNB2 nb da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR parallel NMOS, min
XPB3 bb nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ pre-driver
XNB3 bb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pre-driver
XPB4 fm_b bb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ driver: ~1-2 ns edges into 0.3 pF
XNB4 fm_b bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ driver
XPB5 sb fm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak P: low threshold, fm_b must be near 0 before db falls
XNB5 sb fm_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong N
XPB6 db sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ fast rise: block fm at once when fm_b rises
XNB6 db sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ slow fall: sets the dead time
.ends bhima_mode
