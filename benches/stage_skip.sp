pump stage skip bench: clkgen pumps ten cycles, then PUMP stays low for thirty cycles, VLCD held at 5 V

* SUPPLY, CLOCK AND CONTROLS
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 200
ven ens 0 {vdd}
ren ens en 1k
vpump pumps 0 pwl(0 {vdd} 2.95u {vdd} 2.951u 0)
rpump pumps pump 1k

* DEVICE UNDER TEST
xclk vdd 0 clk en pump strb ckreg k1 k2 k3 k4 kan kbn wan wbn clkgen
xa vdd 0 kan kbn n1 n2 n3 n4 vlcd g1 g2 g3 g4 g5 auxpump
xm vdd 0 k1 k2 k3 k4 g1 g2 g3 g4 g5 n1 n2 n3 n4 vlcd wan wbn mainpump
cstrb strb 0 30f
cckreg ckreg 0 20f
vout vlcd 0 5.0
* Starts in the state that a start-up from EN low reaches (see full_duty_start.inc).
.include full_duty_start.inc
.option method=gear

.control
set num_threads=1
tran 0.5n 9u uic

* well junctions: highest p+ terminal in each well over the well, switches included
let u1 = (v(vdd)+v(n1)+abs(v(vdd)-v(n1)))/2
let q1 = v(xm.h1)
let f1 = (u1+q1+abs(u1-q1))/2-v(xm.w1)
let u2 = (v(n1)+v(n2)+abs(v(n1)-v(n2)))/2
let q2 = v(xm.h2)
let f2 = (u2+q2+abs(u2-q2))/2-v(xm.w2)
let u3 = (v(n2)+v(n3)+abs(v(n2)-v(n3)))/2
let q3 = v(xm.h3)
let f3 = (u3+q3+abs(u3-q3))/2-v(xm.w3)
let u4 = (v(n3)+v(n4)+abs(v(n3)-v(n4)))/2
let q4 = v(xm.h4)
let f4 = (u4+q4+abs(u4-q4))/2-v(xm.w4)
let u5 = (v(n4)+v(vlcd)+abs(v(n4)-v(vlcd)))/2
let q5 = v(xm.h5)
let f5 = (u5+q5+abs(u5-q5))/2-v(xm.w5)
let c1 = (u1+v(g1)+abs(u1-v(g1)))/2-v(xa.x1)
let c2 = (u2+v(g2)+abs(u2-v(g2)))/2-v(xa.x2)
let c3 = (u3+v(g3)+abs(u3-v(g3)))/2-v(xa.x3)
let c4 = (u4+v(g4)+abs(u4-v(g4)))/2-v(xa.x4)
let c5 = (u5+v(g5)+abs(u5-v(g5)))/2-v(xa.x5)
meas tran sk1 max f1 from=3.3u to=9u
meas tran sk2 max f2 from=3.3u to=9u
meas tran sk3 max f3 from=3.3u to=9u
meas tran sk4 max f4 from=3.3u to=9u
meas tran sk5 max f5 from=3.3u to=9u
meas tran sc1 max c1 from=3.3u to=9u
meas tran sc2 max c2 from=3.3u to=9u
meas tran sc3 max c3 from=3.3u to=9u
meas tran sc4 max c4 from=3.3u to=9u
meas tran sc5 max c5 from=3.3u to=9u
* compose misreads negative values, so the worst is taken pairwise
let worst_skip = max(max(max(max(sk1, sk2), sk3), sk4), sk5)
echo "skip_junction_max_v = $&worst_skip"
let worst_skip_clamp = max(max(max(max(sc1, sc2), sc3), sc4), sc5)
echo "skip_clamp_junction_max_v = $&worst_skip_clamp"
meas tran pk2 max f2 from=2u to=2.9u
echo "pumped_junction_m2_v = $&pk2"

* ratings from the last pumped cycle through the skip, about 5.9 us with no pulses
let window = time ge 2.95u
.include ratings.inc
.endc
.end
