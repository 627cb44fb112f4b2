main pump kick coupling: share of each kick step that reaches its chain node, every device blocking

* SUPPLY, OUTPUT AND IDLE LINES
vdd vdd 0 {vdd}
vout vlcd 0 5.0
vwan wan 0 {vdd}
vwbn wbn 0 {vdd}

* KICKS, ONE NODE AT A TIME
vk1 k1 0 pwl(0 0 20n 0 21n {vdd})
vk2 k2 0 pwl(0 0 60n 0 61n {vdd})
vk3 k3 0 pwl(0 0 100n 0 101n {vdd})
vk4 k4 0 pwl(0 0 140n 0 141n {vdd})

* CHAIN NODES NEAR THEIR REGULATION LEVELS
* 1 GOhm against 12.7 pF leaves each node floating through its step.
vb1 b1 0 2.2
vb2 b2 0 3.0
vb3 b3 0 3.8
vb4 b4 0 4.6
rb1 b1 n1 1g
rb2 b2 n2 1g
rb3 b3 n3 1g
rb4 b4 n4 1g

* GATES AT THE HIGHER TERMINAL
bg1 g1 0 v=max(v(vdd), v(n1))
bg2 g2 0 v=max(v(n1), v(n2))
bg3 g3 0 v=max(v(n2), v(n3))
bg4 g4 0 v=max(v(n3), v(n4))
bg5 g5 0 v=max(v(n4), v(vlcd))

* DEVICE UNDER TEST
xm vdd 0 k1 k2 k3 k4 g1 g2 g3 g4 g5 n1 n2 n3 n4 vlcd wan wbn 0 mainpump

* WELLS HELD ABOVE THE KICKED PEAKS
* A well at its DC level sits below its node and would clamp the kick through the drain junction.
* The well switches' gates start on their wells, so every switch is open.
.ic v(xm.w1)={2.5+vdd} v(xm.w2)={3.3+vdd} v(xm.w3)={4.1+vdd} v(xm.w4)={4.9+vdd} v(xm.w5)={4.9+vdd}
+ v(xm.h1)={2.5+vdd} v(xm.h2)={3.3+vdd} v(xm.h3)={4.1+vdd} v(xm.h4)={4.9+vdd} v(xm.h5)={4.9+vdd}

.control
set num_threads=1
tran 0.1n 180n

meas tran n1_before find v(n1) at=19n
meas tran n1_after find v(n1) at=36n
meas tran n2_before find v(n2) at=59n
meas tran n2_after find v(n2) at=76n
meas tran n3_before find v(n3) at=99n
meas tran n3_after find v(n3) at=116n
meas tran n4_before find v(n4) at=139n
meas tran n4_after find v(n4) at=156n
let step = v(vdd)[0]
let c1 = (n1_after - n1_before)/step
let c2 = (n2_after - n2_before)/step
let c3 = (n3_after - n3_before)/step
let c4 = (n4_after - n4_before)/step
echo "coupling_n1 = $&c1"
echo "coupling_n2 = $&c2"
echo "coupling_n3 = $&c3"
echo "coupling_n4 = $&c4"
let worst = min(min(min(c1, c2), c3), c4)
echo "coupling_min = $&worst"
meas tran w1 find v(xm.w1) at=19n
meas tran w5 find v(xm.w5) at=19n
echo "well_w1_v = $&w1"
echo "well_w5_v = $&w5"
.endc
.end
