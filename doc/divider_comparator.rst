Divider and comparator
======================

The divider scales VLCD down to VFB, and the comparator compares VFB with VREF (1.200 V) once
every clock period. LOW is high while VFB is below VREF, which asks the pump for another cycle.

Ports
-----

==========  ==============================================================
Cell        Ports, in netlist order
==========  ==============================================================
divider     VLCD VSS VDD TRIM3 TRIM2 TRIM1 TRIM0 VFB
comparator  VDD VSS STRB VREF VFB LOW
==========  ==============================================================

Resistor string
---------------

The string is built of res_high_po_0p35 (0.35 um wide) and draws 1.0 uA at 5.0 V at tt. We
measured 0.93 uA at ss_cold and 1.10 uA at ff_hot. Its foot is tied to VSS and it has no
enable switch, so with the pump off VLCD bleeds to 0 V through the string and no tap rises
above 0.2554 VLCD.

The upper string (RTOP1 to RTOP10) and the foot (RFOOT1 to RFOOT3) are made of long units
that each drop about 0.37 V, so every unit sees the same bias and temperature. Fifteen short
segments (RSEG0 to RSEG14) lie between the 16 taps. Every segment is its own instance, because
m copies would share one mismatch draw. A fit to the kit's model gives R = 717 Ohm + 994.9 Ohm/um x
(L + 0.247 um) at 27 C, and the lengths below were solved from it and checked in simulation.

=============  =======  ==========  =============================
Segment        Count    L (um)      Between
=============  =======  ==========  =============================
RTOP1-RTOP10   10       373.28      VLCD and T0
RSEGk          15       see below   Tk and Tk+1
RFOOT1-RFOOT3  3        378.33      T15 and VSS
=============  =======  ==========  =============================

The trip level at code k is VLCD = 5.0 V x (0.94 + 0.008 k), so the tap ratio VFB/VLCD is
0.24 / (0.94 + 0.008 k). The simulated ratios below are DC values at VLCD = 5.0 V.

====  ==============  ========  ===========  ===========  ===========
Code  RSEGk L (um)    Target    tt           ss_cold      ff_hot
====  ==============  ========  ===========  ===========  ===========
0     9.86            0.25532   0.25532      0.25536      0.25529
1     9.68            0.25316   0.25316      0.25320      0.25314
2     9.50            0.25105   0.25104      0.25108      0.25102
3     9.33            0.24896   0.24896      0.24899      0.24894
4     9.16            0.24691   0.24691      0.24694      0.24689
5     9.00            0.24490   0.24489      0.24492      0.24488
6     8.84            0.24291   0.24291      0.24293      0.24290
7     8.68            0.24096   0.24096      0.24097      0.24095
8     8.53            0.23904   0.23904      0.23905      0.23903
9     8.38            0.23715   0.23715      0.23716      0.23715
10    8.23            0.23529   0.23529      0.23529      0.23529
11    8.09            0.23346   0.23346      0.23346      0.23346
12    7.95            0.23166   0.23166      0.23165      0.23166
13    7.82            0.22989   0.22988      0.22987      0.22989
14    7.69            0.22814   0.22813      0.22812      0.22814
15    (foot below)    0.22642   0.22641      0.22640      0.22642
====  ==============  ========  ===========  ===========  ===========

Every tap is within 0.002 % of its target at tt and within 0.015 % at the extreme corners. The
corner shift comes from the contact heads, which track the body resistance differently in the
long units and in the short segments.

Tap selector
------------

A binary tree of 15 transmission gates (nfet_01v8 and pfet_01v8, 1/0.15 um each) connects one
tap to VFB. TRIM0 picks within pairs of taps, TRIM1 to TRIM3 pick within the following levels,
and four inv_1 cells powered from VDD make the inverted select lines. The tree carries no DC
current, so its on-resistance adds no error. The gates are 1 um wide rather than minimum to
keep the tree's resistance into CDN low (about 30 ns to settle). Every tap stays below 1.28 V
at VLCD = 5.0 V, so thin-oxide devices are safe, and the pfet passes the taps even at ss_cold
where the nfet is nearly off.

Compensation
------------

CUP (cap_mim_m3_1, 14 x 14 um, about 0.39 pF) is placed across the upper string from VLCD to
T8, and CDN (22 x 22 um, about 0.97 pF) is placed from VFB to VSS. Their ratio matches the
resistive ratio at code 8 once the tree's and comparator's own capacitance is counted, so VFB
follows a step on VLCD at once instead of settling with the string's 1 us time constant. The
AC ratio VFB/VLCD at tt stays within 0.5 % of the DC ratio from DC to 1 MHz. CDN also gives
the comparator's kickback a low impedance. CUP's bottom plate faces VLCD, where its estimated
24 fF (CBP) lands on the 200 pF load. CDN's bottom plate is on VSS.

Comparator
----------

The comparator is a StrongARM stage followed by an SR latch of two nand2_1 cells. STRB high
evaluates and STRB low resets. Each output of the stage drives two inv_1 cells in series, so
both sides see the same load and the latch gets active-low set inputs. When VREF wins, SREF
falls and LOW goes high. When VFB wins, SFB falls and LOW goes low. The latch holds LOW through
the reset phase.

The internal nodes DFB and DREF have no reset of their own. They precharge through the latch
NMOS to about VDD minus a threshold, because the input pair's channel charge lifts them by about
0.4 V when the tail turns on, which took a VDD precharge to 2.4 V at ff_hot. The output reset
is driven from STRB through two inv_1, so it still holds the outputs while that charge arrives,
and MEQ keeps the rising output from lifting the high one through the latch gates. At ff_hot
while regulating the latch nodes now stay within 2.01 V, against 2.28 V before (enlow). The
trip bench at tt gives 0.218 % of untrimmed sigma over 30 samples with this reset.

===========================  =============  ==========================================
Device                       W/L (um)       Reason
===========================  =============  ==========================================
MFB, MREF (input pair)       8/0.5, nf=4    offset, fixed mainly by this pair
MNFB, MNREF (nmos latch)     2/0.5          long L for matching
MPFB, MPREF (pmos latch)     2/0.5          long L for matching
MT (tail)                    4/0.15         fast evaluation at ss_cold
MRFB, MRREF                  2/0.15         reset of the outputs, from STRB through two inv_1
MEQ                          1/0.15         equalizes the outputs during reset
CREF (cap_mim_m3_1)          27 x 27        about 1.46 pF on VREF against kickback
===========================  =============  ==========================================

LOW settles about 2 ns after the start of the STRB edge at ss_cold with 10 mV of overdrive. The
SR latch has two stable states and no reset, so a .nodeset (LOW low, LOWB high) inside the
comparator gives ngspice a defined operating point. Without it the operating point can land on
the latch's metastable point.

The input-referred offset was measured with mismatch samples rather than estimated. Expressed
at VLCD it is the larger part of the untrimmed error, and the divider's mismatch adds a sigma
of 0.084 % (vfb_ratio sigma 0.000201 at 0.23904). An input pair of 4/0.5 um with a 0.3 um
latch gave a sigma of 0.32 % at tt and 0.51 % at ff_hot. Doubling the pair's width and
lengthening the latch brought these to 0.21 % and 0.41 % and doubled the kickback, which
shows up as a larger systematic error.

Trip bench
----------

benches/trip.sp drives VREF through 10 kOhm, holds code 8 through 1 kOhm per TRIM pin, and
strobes at 5 MHz through 200 Ohm. VLCD comes from a ramp through 100 Ohm into 200 pF. The
rising STRB edge is a piecewise-linear ramp of five 0.2 ns steps, because a single 1 ns edge
let ngspice take one large time step across the decision and resolve it on the wrong side
even with 30 mV of input. With the stepped edge, a run with a 50 ps maximum step gives the
same trip to 0.1 mV. This edge is slower than the STRB that clkgen's and2_2 drives in the
IP, and a faster strobe edge gives the comparator a larger offset, so the sigmas below hold for
the bench's edge only.

The search runs in two passes. A coarse ramp (4.90 to 5.15 V in 5 us, 10 mV a strobe) finds
the trip to within one step, and a fine ramp of 28 mV in 5 us (1.1 mV a strobe) starts 25 mV
below it. The trip is the VLCD of the first strobe after which LOW falls, less half a step.
A fine ramp four times slower gives a trip 2.0 mV lower (0.039 % at tt), which is the
divider's remaining lag and small against the error's sigma. Each run prints vlcd_error_pct =
(VLCD_trip - 5.02 V) / 5.02 V x 100, vfb_ratio (DC, code 8) and tap_max_ratio (T0, the
highest tap). One run takes 8 to 10 s of CPU.

Results
-------

All figures are from the schematic, with `signoff sim signoff/hueboostpump.toml trip --corner CORNER`
(--samples 0 for the nominal run and 30 samples for the mismatch runs), except the mismatch
figures at tt, which come from the trip run of `signoff run` in .ci/run on a clean clone. They
are for the comparator with the delayed output reset described above.

=====================================  =======  =======  =======
Figure                                 tt       ss_cold  ff_hot
=====================================  =======  =======  =======
vfb_ratio, nominal                     0.23904  0.23905  0.23903
vlcd_error_pct, nominal (%)            -0.276   -0.318   -0.277
vlcd_error_pct, mean of 30 (%)         -0.277   -0.314   -0.280
vlcd_error_pct, sigma of 30 (%)        0.218    0.236    0.226
vlcd_error_pct, worst of 30 (%)        -0.92    -0.94    -0.94
=====================================  =======  =======  =======

The untrimmed_sigma row allows a sigma of 2 %, and the budget is 0.45 %. With the earlier
reset (internal nodes reset to VDD, outputs reset straight from STRB) the ff_hot sigma was
0.408 %, about twice the others. With the delayed reset it is 0.226 %. We have not traced the
change further. The nominal error of about -0.3 % is a
systematic offset from kickback. The input devices draw charge from VFB and VREF at each
rising STRB edge, VREF recovers through 10 kOhm while VFB recovers through the string, and so
VFB reads high at the next decision. Trim removes it along with the rest of the untrimmed
error.
