trip bench: VLCD at which the comparator flags VFB above VREF, trim code 8

* SUPPLY, REFERENCE AND TRIM CODE 8
vdd vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 10k
vhigh trim_high 0 {vdd}
rtrim3 trim_high trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* STROBE, 5 MHz, EVALUATE WHILE HIGH
vstrobe strobe_source 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
xstrobe strobe_source 0 0 vdd vdd strb sky130_fd_sc_hd__buf_2

* VLCD RAMP
.param v_start=4.90 v_stop=5.15 t_start=1u t_stop=31u
vramp vlcd_source 0 pwl(0 {v_start} {t_start} {v_start} {t_stop} {v_stop})
rlcd vlcd_source vlcd 100
clcd vlcd 0 200p

* DEVICES UNDER TEST
xdiv vlcd 0 vdd trim3 trim2 trim1 trim0 vfb divider
xcmp vdd 0 strb vref vfb low comparator
xload low 0 0 vdd vdd low_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1n 31u

* DC ratios before the ramp
meas tran vfb_dc find v(vfb) at=0
meas tran vlcd_dc find v(vlcd) at=0
meas tran tap0_dc find v(xdiv.t0) at=0
let vfb_ratio = vfb_dc/vlcd_dc
let tap_max_ratio = tap0_dc/vlcd_dc

* trip: the first strobe that finds VFB above VREF
meas tran t_high when v(low)=0.9 rise=1
meas tran t_trip when v(low)=0.9 fall=1 td=1u
meas tran vlcd_trip find v(vlcd) at=t_trip

* The decision lies between two strobes, so the trip is taken half a ramp step earlier.
let step = 200n*(v_stop - v_start)/(t_stop - t_start)
let vlcd_error_pct = 100*(vlcd_trip - step/2 - 5.02)/5.02
let time_points = length(time)
echo "vfb_ratio = $&vfb_ratio"
echo "tap_max_ratio = $&tap_max_ratio"
echo "vlcd_trip_v = $&vlcd_trip"
echo "vlcd_error_pct = $&vlcd_error_pct"
echo "time_points = $&time_points"
.endc
.end
