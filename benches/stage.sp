pump stage bench: main and auxiliary pump driven by clkgen at full duty, VLCD held at 5 V

* SUPPLY, CLOCK AND CONTROLS
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 200
ven ens 0 {vdd}
ren ens en 1k
vpump pumps 0 {vdd}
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
tran 0.5n 6.1u uic

* capacity and efficiency at full duty
meas tran iout avg i(vout) from=4.01u to=6.01u
meas tran idd avg i(vdd) from=4.01u to=6.01u
let iout_ua = iout*1e6
let eff = -100*5*iout/(v(vdd)[0]*idd)
echo "capacity_ua = $&iout_ua"
echo "eff_full_pct = $&eff"

* source-gate voltage at the end of each transfer, as the gate lines start to rise
let vl = v(vdd)[0]/10
meas tran end_b when v(kbn)=$&vl rise=1 td=5.6u
meas tran end_a when v(kan)=$&vl rise=1 td=5.7u
let s1 = v(vdd)-v(g1)
let s2 = v(n1)-v(g2)
let s3 = v(n2)-v(g3)
let s4 = v(n3)-v(g4)
let s5 = v(n4)-v(g5)
meas tran te1 find s1 at=$&end_b
meas tran te2 find s2 at=$&end_a
meas tran te3 find s3 at=$&end_b
meas tran te4 find s4 at=$&end_a
meas tran te5 find s5 at=$&end_b
echo "vsg_end_m1_v = $&te1"
echo "vsg_end_m2_v = $&te2"
echo "vsg_end_m3_v = $&te3"
echo "vsg_end_m4_v = $&te4"
echo "vsg_end_mr_v = $&te5"
* compose misreads negative values, so the worst is taken pairwise
let worst_end = min(min(min(min(te1, te2), te3), te4), te5)
echo "vsg_end_min_v = $&worst_end"

* transfer left at the end of each transfer
let d1 = v(vdd)-v(n1)
let d2 = v(n1)-v(n2)
let d3 = v(n2)-v(n3)
let d4 = v(n3)-v(n4)
let d5 = v(n4)-v(vlcd)
meas tran tl1 find d1 at=$&end_b
meas tran tl2 find d2 at=$&end_a
meas tran tl3 find d3 at=$&end_b
meas tran tl4 find d4 at=$&end_a
meas tran tl5 find d5 at=$&end_b
echo "left_m1_v = $&tl1"
echo "left_m2_v = $&tl2"
echo "left_m3_v = $&tl3"
echo "left_m4_v = $&tl4"
echo "left_mr_v = $&tl5"

* reverse drive: downstream terminal to gate while it is the higher one
let r1 = v(n1) gt v(vdd)+0.05
let r2 = v(n2) gt v(n1)+0.05
let r3 = v(n3) gt v(n2)+0.05
let r4 = v(n4) gt v(n3)+0.05
let r5 = v(vlcd) gt v(n4)+0.05
let b1 = r1*(v(n1)-v(g1))-(1-r1)
let b2 = r2*(v(n2)-v(g2))-(1-r2)
let b3 = r3*(v(n3)-v(g3))-(1-r3)
let b4 = r4*(v(n4)-v(g4))-(1-r4)
let b5 = r5*(v(vlcd)-v(g5))-(1-r5)
meas tran tb1 max b1 from=5.4u to=5.8u
meas tran tb2 max b2 from=5.4u to=5.8u
meas tran tb3 max b3 from=5.4u to=5.8u
meas tran tb4 max b4 from=5.4u to=5.8u
meas tran tb5 max b5 from=5.4u to=5.8u
echo "vsg_block_m1_v = $&tb1"
echo "vsg_block_m2_v = $&tb2"
echo "vsg_block_m3_v = $&tb3"
echo "vsg_block_m4_v = $&tb4"
echo "vsg_block_mr_v = $&tb5"
let worst_block = max(max(max(max(tb1, tb2), tb3), tb4), tb5)
echo "vsg_block_max_v = $&worst_block"

* peak source-gate voltage
let a1 = v(vdd)-v(g1)
let a2 = v(n1)-v(g2)
let a3 = v(n2)-v(g3)
let a4 = v(n3)-v(g4)
let a5 = v(n4)-v(g5)
meas tran tp1 max a1 from=5.4u to=5.8u
meas tran tp2 max a2 from=5.4u to=5.8u
meas tran tp3 max a3 from=5.4u to=5.8u
meas tran tp4 max a4 from=5.4u to=5.8u
meas tran tp5 max a5 from=5.4u to=5.8u
echo "vsg_peak_m1_v = $&tp1"
echo "vsg_peak_m2_v = $&tp2"
echo "vsg_peak_m3_v = $&tp3"
echo "vsg_peak_m4_v = $&tp4"
echo "vsg_peak_mr_v = $&tp5"
let worst_peak = max(max(max(max(tp1, tp2), tp3), tp4), tp5)
echo "vsg_peak_max_v = $&worst_peak"

* well junctions: highest p+ terminal in each well over the well, switches included
.include junctions.inc
meas tran tj1 max f1 from=4.01u to=6u
meas tran tj2 max f2 from=4.01u to=6u
meas tran tj3 max f3 from=4.01u to=6u
meas tran tj4 max f4 from=4.01u to=6u
meas tran tj5 max f5 from=4.01u to=6u
echo "junction_m1_v = $&tj1"
echo "junction_m2_v = $&tj2"
echo "junction_m3_v = $&tj3"
echo "junction_m4_v = $&tj4"
echo "junction_mr_v = $&tj5"
let worst_junction = max(max(max(max(tj1, tj2), tj3), tj4), tj5)
echo "junction_max_v = $&worst_junction"

meas tran tc1 max c1 from=4.01u to=6u
meas tran tc2 max c2 from=4.01u to=6u
meas tran tc3 max c3 from=4.01u to=6u
meas tran tc4 max c4 from=4.01u to=6u
meas tran tc5 max c5 from=4.01u to=6u
let worst_clamp = max(max(max(max(tc1, tc2), tc3), tc4), tc5)
echo "clamp_junction_max_v = $&worst_clamp"

* ratings over the settled cycles
let window = (time ge 4.01u) and (time le 6u)
.include ratings.inc
.endc
.end
