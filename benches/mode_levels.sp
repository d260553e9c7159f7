* bhima_mode alone: fm and fm_b levels and break-before-make gap at both edges of fast
.param vdd=1.8
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* MODE PIN
* Low power, then fast from 1 us, then low power again from 3 us, with 2 ns edges through 1 kOhm.
Vfast fsrc 0 PWL(0 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0)
Rfast fsrc fast 1k
XMODE vdd 0 fast fm fm_b bhima_mode

* GATE LOADS
* The gates that fm and fm_b drive in the buffer, with drains and sources on a mid-level node.
XSRZ mid fm mid 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
XSPK1 mid fm mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPK2 mid fm mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSWN mid fm mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCC mid fm_b mid 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
XMSWP mid fm_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A 1 ns step limit moved the gaps by up to 0.3 ns; at 0.2 ns they are within 0.02 ns of a 0.02 ns run.
.tran 0.1n 5u 0 0.2n
.control
set num_threads=1
save v(vdd) v(fm) v(fm_b)
run
let rail = v(vdd)[0]
let half = 0.5*rail

* SETTLED LEVELS, LAST 150 NS OF EACH STATE
meas tran fm_lp1 max v(fm) from=0.85u to=1u
meas tran fmb_lp1 min v(fm_b) from=0.85u to=1u
meas tran fm_fast min v(fm) from=2.85u to=3u
meas tran fmb_fast max v(fm_b) from=2.85u to=3u
meas tran fm_lp2 max v(fm) from=4.85u to=5u
meas tran fmb_lp2 min v(fm_b) from=4.85u to=5u
let lp_mv = 1000*max(max(fm_lp1, rail - fmb_lp1), max(fm_lp2, rail - fmb_lp2))
let fast_mv = 1000*max(rail - fm_fast, fmb_fast)

* EDGES
* The first crossing of vdd/2 by each output after each edge of the pin.
meas tran t_fmb_fall when v(fm_b)=$&half fall=1 td=1u
meas tran t_fm_rise when v(fm)=$&half rise=1 td=1u
meas tran t_fm_fall when v(fm)=$&half fall=1 td=3u
meas tran t_fmb_rise when v(fm_b)=$&half rise=1 td=3u
let gap_rise = 1e9*(t_fm_rise - t_fmb_fall)
let gap_fall = 1e9*(t_fmb_rise - t_fm_fall)

* WORKING RECEIVER
* No figure unless each state holds its outputs within 100 mV of their rails and both outputs
* cross vdd/2 within 100 ns of each pin edge, exactly once until the next edge.
let okay = 1
if lp_mv > 100 | fast_mv > 100
  let okay = 0
end
if t_fmb_fall > 1.1u | t_fm_rise > 1.1u | t_fm_fall > 3.1u | t_fmb_rise > 3.1u
  let okay = 0
end
let sig = v(fm)
let lim = half
let tfrom = 0.5u
.include meas/edges.inc
if rises <> 1 | falls <> 1
  let okay = 0
end
let sig = v(fm_b)
.include meas/edges.inc
if rises <> 1 | falls <> 1
  let okay = 0
end
if okay = 1
  echo "level_fast_mv = $&fast_mv"
  echo "level_lp_mv = $&lp_mv"
  echo "gap_rise_ns = $&gap_rise"
  echo "gap_fall_ns = $&gap_fall"
else
  echo "level_fast_mv = no_value (fm, fm_b stuck: lp $&lp_mv mV, fast $&fast_mv mV off their rails)"
  echo "level_lp_mv = no_value"
  echo "gap_rise_ns = no_value"
  echo "gap_fall_ns = no_value"
end
.endc
.end
