auxiliary pump gate coupling: share of a gate-line swing that reaches its gate, every clamp off

* SUPPLY AND LINES
* KBN and KAN sit low, so KB is high and the first clamp is off. Every chain node and VLCD sit
* at one level just above VDD, where each clamp's control is within a threshold of its
* source and every junction is at its smallest reverse bias.
vdd vdd 0 {vdd}
vkbn kbn 0 dc 0 ac 1
vkan kan 0 dc 0 ac 0
vchain chain 0 2.0
rn1 chain n1 1
rn2 chain n2 1
rn3 chain n3 1
rn4 chain n4 1
rout chain vlcd 1

* GATES ON THEIR DOWNSTREAM NODES
* 1 GOhm against 0.65 pF is open at 1 MHz.
rg1 n1 g1 1g
rg2 n2 g2 1g
rg3 n3 g3 1g
rg4 n4 g4 1g
rg5 vlcd g5 1g

* DEVICE UNDER TEST
xa vdd 0 kan kbn n1 n2 n3 n4 vlcd g1 g2 g3 g4 g5 vdd 0 auxpump

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1 = mag(v(g1))
let c3 = mag(v(g3))
let c5 = mag(v(g5))
alter @vkbn[acmag] = 0
alter @vkan[acmag] = 1
ac lin 1 1meg 1meg
let c2 = mag(v(g2))
let c4 = mag(v(g4))
let c1 = ac1.c1
let c3 = ac1.c3
let c5 = ac1.c5
echo "coupling_g1 = $&c1"
echo "coupling_g2 = $&c2"
echo "coupling_g3 = $&c3"
echo "coupling_g4 = $&c4"
echo "coupling_g5 = $&c5"
let worst = min(min(min(min(c1, c2), c3), c4), c5)
echo "coupling_min = $&worst"
.endc
.end
