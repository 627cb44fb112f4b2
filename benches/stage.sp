pump stage bench: main and auxiliary pump with ideal four-phase kicks, VLCD held at 5 V
.param vdd=1.8 vout=5.0

* SUPPLY AND PHASES
vdd vdd 0 {vdd}
vk1 k1s 0 pulse(0 {vdd} 15n 5n 5n 80n 200n)
vk3 k3s 0 pulse(0 {vdd} 15n 5n 5n 80n 200n)
vk2 k2s 0 pulse(0 {vdd} 115n 5n 5n 80n 200n)
vk4 k4s 0 pulse(0 {vdd} 115n 5n 5n 80n 200n)
vkan kans 0 pulse({vdd} 0 25n 2n 2n 69n 200n)
vkbn kbns 0 pulse({vdd} 0 125n 2n 2n 69n 200n)
rk1 k1s k1 20
rk2 k2s k2 20
rk3 k3s k3 20
rk4 k4s k4 20
rka kans kan 100
rkb kbns kbn 100

* DEVICE UNDER TEST
xm vdd 0 k1 k2 k3 k4 g1 g2 g3 g4 g5 n1 n2 n3 n4 vlcd mainpump
xa vdd 0 kan kbn n1 n2 n3 n4 vlcd g1 g2 g3 g4 g5 auxpump
vout vlcd 0 {vout}
.ic v(n1)=2.6 v(n2)=3.4 v(n3)=4.2 v(n4)=5.0 v(g1)=2.6 v(g2)=3.4 v(g3)=4.2 v(g4)=5 v(g5)=5

.control
tran 0.5n 6u uic

* capacity and efficiency at full duty
meas tran iout avg i(vout) from=4u to=6u
let pw = v(k1s)*i(vk1)+v(k2s)*i(vk2)+v(k3s)*i(vk3)+v(k4s)*i(vk4)+v(kans)*i(vkan)+v(kbns)*i(vkbn)+v(vdd)*i(vdd)
meas tran pwr avg pw from=4u to=6u
let iout_ua = iout*1e6
let eff = 100*5*iout/(-pwr)
echo "capacity_ua = $&iout_ua"
echo "eff_full_pct = $&eff"

* source-gate voltage at the end of each transfer
let s1 = v(vdd)-v(g1)
let s2 = v(n1)-v(g2)
let s3 = v(n2)-v(g3)
let s4 = v(n3)-v(g4)
let s5 = v(n4)-v(g5)
meas tran te1 find s1 at=5.793u
meas tran te2 find s2 at=5.693u
meas tran te3 find s3 at=5.793u
meas tran te4 find s4 at=5.693u
meas tran te5 find s5 at=5.793u
echo "vsg_end_m1_v = $&te1"
echo "vsg_end_m2_v = $&te2"
echo "vsg_end_m3_v = $&te3"
echo "vsg_end_m4_v = $&te4"
echo "vsg_end_mr_v = $&te5"
* compose misreads negative values, so the worst is taken pairwise
let worst_end = min(min(min(min(te1, te2), te3), te4), te5)
echo "vsg_end_min_v = $&worst_end"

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
* compose misreads negative values, so the worst is taken pairwise
let worst_block = max(max(max(max(tb1, tb2), tb3), tb4), tb5)
echo "vsg_block_max_v = $&worst_block"

* peak over whole cycles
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
* compose misreads negative values, so the worst is taken pairwise
let worst_peak = max(max(max(max(tp1, tp2), tp3), tp4), tp5)
echo "vsg_peak_max_v = $&worst_peak"

* well junctions: terminal above its n-well
let f1 = (v(vdd)+v(n1)+abs(v(vdd)-v(n1)))/2-v(xm.w1)
let f2 = (v(n1)+v(n2)+abs(v(n1)-v(n2)))/2-v(xm.w2)
let f3 = (v(n2)+v(n3)+abs(v(n2)-v(n3)))/2-v(xm.w3)
let f4 = (v(n3)+v(n4)+abs(v(n3)-v(n4)))/2-v(xm.w4)
let f5 = (v(n4)+v(vlcd)+abs(v(n4)-v(vlcd)))/2-v(xm.w5)
meas tran tj1 max f1 from=5.4u to=5.8u
meas tran tj2 max f2 from=5.4u to=5.8u
meas tran tj3 max f3 from=5.4u to=5.8u
meas tran tj4 max f4 from=5.4u to=5.8u
meas tran tj5 max f5 from=5.4u to=5.8u
echo "junction_m1_v = $&tj1"
echo "junction_m2_v = $&tj2"
echo "junction_m3_v = $&tj3"
echo "junction_m4_v = $&tj4"
echo "junction_mr_v = $&tj5"
* compose misreads negative values, so the worst is taken pairwise
let worst_junction = max(max(max(max(tj1, tj2), tj3), tj4), tj5)
echo "junction_max_v = $&worst_junction"
.endc
.end
