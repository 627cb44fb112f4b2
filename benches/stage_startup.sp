pump start-up bench: clkgen at full duty from the disabled operating point into 200 pF and 20 uA

* SUPPLY, CLOCK AND CONTROLS
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 200
* EN and PUMP are held low for the operating point. EN rises first, and PUMP follows just
* after CLK rises, as skip_ctrl releases it at CKREG, so the first pumped cycle starts with
* phase 1.
ven ens 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren ens en 1k
vpump pumps 0 pwl(0 0 1.02u 0 1.021u {vdd})
rpump pumps pump 1k

* DEVICE UNDER TEST
xclk vdd 0 clk en pump strb ckreg k1 k2 k3 k4 kan kbn wan wbn off on clkgen
xa vdd 0 kan kbn n1 n2 n3 n4 vlcd g1 g2 g3 g4 g5 on off auxpump
xm vdd 0 k1 k2 k3 k4 g1 g2 g3 g4 g5 n1 n2 n3 n4 vlcd wan wbn off mainpump
cstrb strb 0 30f
cckreg ckreg 0 20f
cload vlcd 0 200p
bload vlcd 0 i=20u*min(1, max(v(vlcd), 0)/0.5)
.option method=gear

.control
set num_threads=1
stop when v(vlcd) > 4.55
tran 0.5n 80u
meas tran t45 when v(vlcd)=4.5 rise=1
let t45_us = (t45-1.02e-6)*1e6
echo "t_4v5_us = $&t45_us"

* peak source-gate voltage of each transfer device through start-up
let a1 = v(vdd)-v(g1)
let a2 = v(n1)-v(g2)
let a3 = v(n2)-v(g3)
let a4 = v(n3)-v(g4)
let a5 = v(n4)-v(g5)
meas tran tp1 max a1
meas tran tp2 max a2
meas tran tp3 max a3
meas tran tp4 max a4
meas tran tp5 max a5
let worst_peak = max(max(max(max(tp1, tp2), tp3), tp4), tp5)
echo "vsg_peak_max_v = $&worst_peak"

* well junctions: highest p+ terminal in each well over the well, switches included
.include junctions.inc
meas tran tj1 max f1
meas tran tj2 max f2
meas tran tj3 max f3
meas tran tj4 max f4
meas tran tj5 max f5
echo "junction_m1_v = $&tj1"
echo "junction_m2_v = $&tj2"
echo "junction_m3_v = $&tj3"
echo "junction_m4_v = $&tj4"
echo "junction_mr_v = $&tj5"
meas tran tc1 max c1
meas tran tc2 max c2
meas tran tc3 max c3
meas tran tc4 max c4
meas tran tc5 max c5
* compose misreads negative values, so the worst is taken pairwise
let worst_junction = max(max(max(max(tj1, tj2), tj3), tj4), tj5)
echo "junction_max_v = $&worst_junction"
let worst_clamp = max(max(max(max(tc1, tc2), tc3), tc4), tc5)
echo "clamp_junction_max_v = $&worst_clamp"

* ratings over the whole start-up
let window = time ge 0
.include ratings.inc
.endc
.end
