* Test of benches/meas/edges.inc: a 1 MHz pulse train (rises at 0.5, 1.5, ... 9.5 us, falls at 1.0,
* 2.0, ... 10.0 us) counted from 2.7 us, where it is high. Known answer: 7 rises, 8 falls (the level
* it holds at tfrom is no edge).
Vp p 0 PULSE(0 1.8 0.5u 1n 1n 0.499u 1u)
R1 p 0 1k
.tran 1n 10.2u 0 1n
.control
set num_threads=1
run
let sig = v(p)
let lim = 0.9
let tfrom = 2.7u
.include ../../benches/meas/edges.inc
echo "rises = $&rises"
echo "falls = $&falls"
.endc
.end
