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

* STROBE, 5 MHZ, EVALUATE WHILE HIGH
* The rising edge is drawn in five steps because every corner is a breakpoint, which holds the
* time step near 20 ps while the latch regenerates. One 1 ns edge lets ngspice step over the
* decision and resolve it on the wrong side.
vstrobe strobe_source 0 pwl(0 0 50n 0 50.2n {0.2*vdd} 50.4n {0.4*vdd} 50.6n {0.6*vdd} 50.8n {0.8*vdd}
+ 51n {vdd} 51.2n {vdd} 51.5n {vdd} 52n {vdd} 53n {vdd} 150n {vdd} 151n 0 250n 0) r=50n
rstrobe strobe_source strb 200

* VLCD RAMP
.param v_start=4.90 v_stop=5.15 t_ramp=5u
vramp vlcd_source 0 pwl(0 {v_start} 0.2u {v_start} {0.2u + t_ramp} {v_stop})
rlcd vlcd_source vlcd 100
clcd vlcd 0 200p

* DEVICES UNDER TEST
xdiv vlcd 0 vdd trim3 trim2 trim1 trim0 vfb divider
xcmp vdd 0 strb vref vfb low comparator
xload low 0 0 vdd vdd low_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* coarse pass, 10 mV a strobe
tran 1n 5.2u
meas tran vfb_dc find v(vfb) at=0
meas tran vlcd_dc find v(vlcd) at=0
meas tran tap0_dc find v(xdiv.t0) at=0
let vfb_ratio = vfb_dc/vlcd_dc
let tap_max_ratio = tap0_dc/vlcd_dc
meas tran t_coarse when v(low)=0.9 fall=1 td=0.1u
meas tran vlcd_coarse find v(vlcd) at=t_coarse

echo "vfb_ratio = $&vfb_ratio"
echo "tap_max_ratio = $&tap_max_ratio"

* fine pass, about 1 mV a strobe, from below the coarse trip
* The coarse trip reads high by up to one coarse step plus the divider's lag (near 7 mV).
let fine_start = vlcd_coarse - 0.025
let fine_stop = vlcd_coarse + 0.003
let half_step = 0.5*(fine_stop - fine_start)/25
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
set half_step = "$&half_step"
alterparam v_start = $fine_start
alterparam v_stop = $fine_stop
alterparam t_ramp = 5u
reset
tran 1n 5.2u
meas tran t_trip when v(low)=0.9 fall=1 td=0.1u
meas tran vlcd_trip find v(vlcd) at=t_trip

* The decision lies between two strobes, so the trip is taken half a ramp step earlier.
let vlcd_error_pct = 100*(vlcd_trip - $half_step - 5.02)/5.02
echo "vlcd_error_pct = $&vlcd_error_pct"
.endc
.end
