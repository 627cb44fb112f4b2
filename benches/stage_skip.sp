pump stage skip bench: twenty pumped cycles, then a 10 us skip with every kick idle, VLCD held at 5 V
.param vdd=1.8 vout=5.0

* SUPPLY AND PHASES
vdd vdd 0 {vdd}
vk1 k1p 0 pulse(0 {vdd} 15n 5n 5n 80n 200n)
vk3 k3p 0 pulse(0 {vdd} 15n 5n 5n 80n 200n)
vk2 k2p 0 pulse(0 {vdd} 115n 5n 5n 80n 200n)
vk4 k4p 0 pulse(0 {vdd} 115n 5n 5n 80n 200n)
vkan kanp 0 pulse({vdd} 0 25n 2n 2n 69n 200n)
vkbn kbnp 0 pulse({vdd} 0 125n 2n 2n 69n 200n)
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

* SKIP AFTER 4.19 US
bk1 k1s 0 v=v(k1p)*(time < 4.19u ? 1 : 0)
bk2 k2s 0 v=v(k2p)*(time < 4.19u ? 1 : 0)
bk3 k3s 0 v=v(k3p)*(time < 4.19u ? 1 : 0)
bk4 k4s 0 v=v(k4p)*(time < 4.19u ? 1 : 0)
bkan kans 0 v=(time < 4.19u ? v(kanp) : {vdd})
bkbn kbns 0 v=(time < 4.19u ? v(kbnp) : {vdd})

.control
tran 0.5n 14u uic

* well junctions: terminal above its n-well
let f1 = (v(vdd)+v(n1)+abs(v(vdd)-v(n1)))/2-v(xm.w1)
let f2 = (v(n1)+v(n2)+abs(v(n1)-v(n2)))/2-v(xm.w2)
let f3 = (v(n2)+v(n3)+abs(v(n2)-v(n3)))/2-v(xm.w3)
let f4 = (v(n3)+v(n4)+abs(v(n3)-v(n4)))/2-v(xm.w4)
let f5 = (v(n4)+v(vlcd)+abs(v(n4)-v(vlcd)))/2-v(xm.w5)
meas tran sk1 max f1 from=4.3u to=14u
meas tran sk2 max f2 from=4.3u to=14u
meas tran sk3 max f3 from=4.3u to=14u
meas tran sk4 max f4 from=4.3u to=14u
meas tran sk5 max f5 from=4.3u to=14u
* compose misreads negative values, so the worst is taken pairwise
let worst_skip = max(max(max(max(sk1, sk2), sk3), sk4), sk5)
echo "skip_junction_max_v = $&worst_skip"
meas tran pk2 max f2 from=3u to=4u
echo "pumped_junction_m2_v = $&pk2"
.endc
.end
