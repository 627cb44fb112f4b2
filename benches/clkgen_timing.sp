clkgen timing bench: handshake order, dead times and transfer windows over pumped and skipped cycles

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 200
ven ens 0 pwl(0 0 5n 0 6n {vdd})
ren ens en 1k

* DECISION FLOP
* EN starts low so that the flop's clear gives PUMP a defined start.
* A real skip_ctrl-type flop registers the pattern at CKREG, so PUMP moves with
* its own clock-to-Q after CKREG. Cycles 0 to 5 pump, pump, skip, pump, pump, skip.
* The pattern moves in the middle of CLK low, away from every CKREG edge.
vdec decs 0 pwl(0 {vdd} 360n {vdd} 361n 0 560n 0 561n {vdd} 960n {vdd} 961n 0)
rdec decs dec 1k
xflop ckreg dec en 0 0 vdd vdd pump sky130_fd_sc_hd__dfrtp_1

* DEVICE UNDER TEST AND LOADS
xdut vdd 0 clk en pump strb ckreg k1 k2 k3 k4 kan kbn wan wbn off on clkgen
* Loads from the extracted pumps: each kick line carries 12.7 pF of CK, 0.57 pF between the
* plates and 0.11 pF of bottom plate, each gate line its 0.97 pF capacitors and its wiring.
ck1 k1 0 12.7p
ck2 k2 0 12.7p
ck3 k3 0 12.7p
ck4 k4 0 12.7p
cw1 k1 0 0.68p
cw2 k2 0 0.68p
cw3 k3 0 0.68p
cw4 k4 0 0.68p
ckan kan 0 2.1p
ckbn kbn 0 3.1p
cwan wan 0 0.5p
cwbn wbn 0 0.7p
cstrb strb 0 30f
cckreg ckreg 0 20f

* Gear integration, because trapezoidal steps near the 1 ns limit put the edge
* times up to 0.4 ns off.
.option method=gear

.control
set num_threads=1
tran 1n 1.21u
let vsup = v(vdd)[0]
let vh = 0.9*vsup
let vm = 0.5*vsup
let vl = 0.1*vsup

* CYCLE 4: PUMPED AFTER PUMPED, CLK RISES AT 810 NS
meas tran kbn_up when v(kbn)=$&vm rise=1 td=805n > /dev/null
meas tran k2_leave when v(k2)=$&vh fall=1 td=805n > /dev/null
meas tran k4_leave when v(k4)=$&vh fall=1 td=805n > /dev/null
meas tran k2_gone when v(k2)=$&vl fall=1 td=805n > /dev/null
meas tran k4_gone when v(k4)=$&vl fall=1 td=805n > /dev/null
meas tran strb_up when v(strb)=$&vm rise=1 td=805n > /dev/null
meas tran ckreg_up when v(ckreg)=$&vm rise=1 td=805n > /dev/null
meas tran k1_start when v(k1)=$&vl rise=1 td=805n > /dev/null
meas tran k3_start when v(k3)=$&vl rise=1 td=805n > /dev/null
meas tran k1_up when v(k1)=$&vh rise=1 td=805n > /dev/null
meas tran k3_up when v(k3)=$&vh rise=1 td=805n > /dev/null
meas tran kan_leave when v(kan)=$&vh fall=1 td=805n > /dev/null
meas tran kan_low when v(kan)=$&vl fall=1 td=805n > /dev/null
meas tran kan_end when v(kan)=$&vl rise=1 td=905n > /dev/null
meas tran kan_up when v(kan)=$&vh rise=1 td=905n > /dev/null
meas tran k1_leave when v(k1)=$&vh fall=1 td=905n > /dev/null
meas tran k3_leave when v(k3)=$&vh fall=1 td=905n > /dev/null
meas tran k1_gone when v(k1)=$&vl fall=1 td=905n > /dev/null
meas tran k3_gone when v(k3)=$&vl fall=1 td=905n > /dev/null
meas tran k2_start when v(k2)=$&vl rise=1 td=905n > /dev/null
meas tran k4_start when v(k4)=$&vl rise=1 td=905n > /dev/null
meas tran k2_up when v(k2)=$&vh rise=1 td=905n > /dev/null
meas tran k4_up when v(k4)=$&vh rise=1 td=905n > /dev/null
meas tran kbn_leave when v(kbn)=$&vh fall=1 td=905n > /dev/null
meas tran kbn_low when v(kbn)=$&vl fall=1 td=905n > /dev/null
meas tran kbn_end when v(kbn)=$&vl rise=1 td=1005n > /dev/null

let kbn_to_k24 = 1e9*(min(k2_leave, k4_leave)-kbn_up)
let k24_to_strb = 1e9*(strb_up-max(k2_gone, k4_gone))
let strb_to_ckreg = 1e9*(ckreg_up-strb_up)
let dead_rise = 1e9*(min(k1_start, k3_start)-max(k2_gone, k4_gone))
let k13_to_kan = 1e9*(kan_leave-max(k1_up, k3_up))
let window1 = 1e9*(kan_end-kan_low)
let kan_to_k13 = 1e9*(min(k1_leave, k3_leave)-kan_up)
let dead_fall = 1e9*(min(k2_start, k4_start)-max(k1_gone, k3_gone))
let k24_to_kbn = 1e9*(kbn_leave-max(k2_up, k4_up))
let window2 = 1e9*(kbn_end-kbn_low)
let edge_k = 1e9*(k1_up-k1_start)

* CYCLE 3: PUMPED AFTER SKIPPED, CLK RISES AT 610 NS
meas tran s_k1_up when v(k1)=$&vh rise=1 td=605n > /dev/null
meas tran s_k3_up when v(k3)=$&vh rise=1 td=605n > /dev/null
meas tran s_kan_leave when v(kan)=$&vh fall=1 td=605n > /dev/null
meas tran s_kan_low when v(kan)=$&vl fall=1 td=605n > /dev/null
meas tran s_kan_end when v(kan)=$&vl rise=1 td=705n > /dev/null
meas tran s_kan_up when v(kan)=$&vh rise=1 td=705n > /dev/null
meas tran s_k1_leave when v(k1)=$&vh fall=1 td=705n > /dev/null
meas tran s_k3_leave when v(k3)=$&vh fall=1 td=705n > /dev/null
meas tran s_k1_gone when v(k1)=$&vl fall=1 td=705n > /dev/null
meas tran s_k3_gone when v(k3)=$&vl fall=1 td=705n > /dev/null
meas tran s_k2_start when v(k2)=$&vl rise=1 td=705n > /dev/null
meas tran s_k4_start when v(k4)=$&vl rise=1 td=705n > /dev/null
meas tran s_k2_up when v(k2)=$&vh rise=1 td=705n > /dev/null
meas tran s_k4_up when v(k4)=$&vh rise=1 td=705n > /dev/null
meas tran s_kbn_leave when v(kbn)=$&vh fall=1 td=705n > /dev/null
meas tran s_kbn_low when v(kbn)=$&vl fall=1 td=705n > /dev/null
meas tran s_kbn_end when v(kbn)=$&vl rise=1 td=805n > /dev/null

let s_k13_to_kan = 1e9*(s_kan_leave-max(s_k1_up, s_k3_up))
let s_window1 = 1e9*(s_kan_end-s_kan_low)
let s_kan_to_k13 = 1e9*(min(s_k1_leave, s_k3_leave)-s_kan_up)
let s_dead_fall = 1e9*(min(s_k2_start, s_k4_start)-max(s_k1_gone, s_k3_gone))
let s_k24_to_kbn = 1e9*(s_kbn_leave-max(s_k2_up, s_k4_up))
let s_window2 = 1e9*(s_kbn_end-s_kbn_low)

* SKIPPED CYCLES 2 AND 5, FROM 30 NS AFTER CLK RISES
meas tran skip2_k1 max v(k1) from=440n to=610n > /dev/null
meas tran skip2_k2 max v(k2) from=440n to=610n > /dev/null
meas tran skip2_k3 max v(k3) from=440n to=610n > /dev/null
meas tran skip2_k4 max v(k4) from=440n to=610n > /dev/null
meas tran skip5_k1 max v(k1) from=1040n to=1210n > /dev/null
meas tran skip5_k2 max v(k2) from=1040n to=1210n > /dev/null
meas tran skip5_k3 max v(k3) from=1040n to=1210n > /dev/null
meas tran skip5_k4 max v(k4) from=1040n to=1210n > /dev/null

* FIGURES
let rising_min = min(min(kbn_to_k24, k24_to_strb), min(strb_to_ckreg, dead_rise))
let falling_min = min(min(kan_to_k13, dead_fall), min(k13_to_kan, k24_to_kbn))
let after_skip_min = min(min(s_kan_to_k13, s_dead_fall), min(s_k13_to_kan, s_k24_to_kbn))
let dead_min = min(rising_min, min(falling_min, after_skip_min))
let skip2_max = max(max(skip2_k1, skip2_k2), max(skip2_k3, skip2_k4))
let skip5_max = max(max(skip5_k1, skip5_k2), max(skip5_k3, skip5_k4))
let skip_kick_max = max(skip2_max, skip5_max)
let window1_min = min(window1, s_window1)
let window2_min = min(window2, s_window2)
echo "kbn_to_k24_ns = $&kbn_to_k24"
echo "k24_to_strb_ns = $&k24_to_strb"
echo "strb_to_ckreg_ns = $&strb_to_ckreg"
echo "dead_rise_ns = $&dead_rise"
echo "k13_to_kan_ns = $&k13_to_kan"
echo "window1_ns = $&window1_min"
echo "kan_to_k13_ns = $&kan_to_k13"
echo "dead_fall_ns = $&dead_fall"
echo "k24_to_kbn_ns = $&k24_to_kbn"
echo "window2_ns = $&window2_min"
echo "dead_min_ns = $&dead_min"
echo "skip_kick_max_v = $&skip_kick_max"
echo "edge_k_ns = $&edge_k"
.endc
.end
