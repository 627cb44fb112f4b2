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
xclk vdd 0 clk en pump strb ckreg k1 k2 k3 k4 kan kbn wan wbn off on clkgen
xa vdd 0 kan kbn n1 n2 n3 n4 vlcd g1 g2 g3 g4 g5 on off auxpump
xm vdd 0 k1 k2 k3 k4 g1 g2 g3 g4 g5 n1 n2 n3 n4 vlcd wan wbn off mainpump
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
.include junctions.inc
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
