Corners and crossings
=====================

The specification allows a supply of 1.62 to 1.98 V and -40 to 85 C. Sign-off runs three
corners, and each pairs the kit's passives with its transistors so that the slow corner has
the least kick capacitance (pump headroom, start-up) and the fast corner the most (ripple step).

=======  =======  ======  ======  ====  ====
Corner   Process  VDD     Temp    Res   Cap
=======  =======  ======  ======  ====  ====
tt       tt       1.80 V  27 C    typ   typ
ss_cold  ss       1.62 V  -40 C   high  low
ff_hot   ff       1.98 V  85 C    low   high
=======  =======  ======  ======  ====  ====

Crossings
---------

The three corners leave out combinations that the ranges allow. Before the corners count as
closed, we ran each block's shortest bench once, outside CI, at these crossings:

====  ======================================  =======  ======  ======  ====  ====  =====================
Case  Crossing                                Process  VDD     Temp    Res   Cap   Run corner
====  ======================================  =======  ======  ======  ====  ====  =====================
X1    slow and cold                           ss       1.62 V  -40 C   high  low   ss_cold
X2    fast and hot at low supply              ff       1.62 V  85 C    low   high  ff_hot, vdd = 1.62
X3    passives against transistors, fast      ff       1.98 V  85 C    high  low   ff_hot_slow_passives
X4    passives against transistors, slow      ss       1.62 V  -40 C   low   high  ss_cold_fast_passives
====  ======================================  =======  ======  ======  ====  ====  =====================

The crossings ran on the schematic pumps, with 18 um Ca and Cb and estimated wire loads,
before the pumps were drawn. They have not been run again on the extracted pumps; the
capacity at ss_cold and the ripple at ff_hot, the two figures the layout moved most, are run
on the extracted pumps at the three corners in CI.

X1 is the ss_cold corner itself. CI runs stage, clkgen_timing and startup there, and the trip
sigma at ss_cold comes from signoff sim with 30 samples, so X1 has no run of its own.

The sign-off configuration has no corner for X3 or X4. benches/crossings.toml includes it and
adds the two, and it stays outside signoff/ because CI runs every configuration there. X2 runs
the unchanged ff_hot corner with VDD moved to 1.62 V (``--at vdd=1.62``).

======================  ===================================  ==========================================
Bench                   Blocks                               Rows judged
======================  ===================================  ==========================================
clkgen_timing           clkgen                               clock_order, transfer_window_1 and 2,
                                                             skip_kicks_idle
stage                   auxpump, mainpump, clkgen at full    pump_capacity, gate_overdrive,
                        duty into VLCD = 5.0 V               gate_reverse, gate_stress, stage_junctions,
                                                             clamp_junctions, transfer_on_low_supply,
                                                             hv_gate, hv_drain, mim_voltage
trip                    divider, comparator                  untrimmed_sigma (30 fixed-seed samples)
startup                 whole circuit, skip_ctrl included    startup
======================  ===================================  ==========================================

``make crossings`` runs the twelve simulations, two at a time, each into its own folder
build/crossings/BENCH/CASE with its log beside it, and exits non-zero if any run fails. signoff
sim exits non-zero when a figure misses a row, so the target fails as long as the stage rows
listed below miss. Every figure in the tables is from ``make crossings`` (signoff sim on the
schematic) unless its column says otherwise. The clkgen_timing and trip runs were made on
the final circuit once, and the stage and startup runs again after each change to the pumps.
The stage bench also runs at VDD = 1.62 V at every corner, for the row
transfer_on_low_supply. A row that CI judges only at one corner is still printed at every
crossing.

Clock generator
---------------

==================  =============  =========  =========  =========  ===============================
Figure              Limit          X2         X3         X4         CI, clean clone (schematic)
==================  =============  =========  =========  =========  ===============================
dead_min_ns         at least 0     0.686      0.350      1.367      0.35, worst of the three
window1_ns          at least 50    72.95      78.80      62.85      62.85, worst of the three
window2_ns          at least 50    80.08      84.36      72.83      72.83, worst of the three
skip_kick_max_v     at most 0.05   4.0e-5     7.1e-5     1.4e-8
==================  =============  =========  =========  =========  ===============================

Every row is met. The timing bench loads clkgen with ideal capacitors, so the kit's passive
corners do not reach it. X3 repeats ff_hot and X4 repeats ss_cold, and the stage bench is the
one that sees clkgen drive the MIM kick capacitors. At X2 the fast cells at 1.62 V roughly
double the smallest handshake margin against ff_hot.

Pump stage
----------

=====================  =============  ======  ======  ======  ====================================
Figure                 Limit          X2      X3      X4      CI tt / ss_cold / ff_hot (stage,
                                                              signoff run, schematic)
=====================  =============  ======  ======  ======  ====================================
capacity_ua            at least 26.1  48.8    63.5    37.1    58.4 / 28.2 / 81.2
vsg_end_min_v          at least 1.67  1.298   1.542   1.272   1.38 / 1.25 / 1.58
                       (ss_cold);
                       1.17 at X2
vsg_block_max_v        at most 0      0.364   0.405   0.338   0.35 / 0.32 / 0.44
vsg_peak_max_v         at most 5.5    2.08    2.69    1.86    2.31 / 1.82 / 2.74
junction_max_v         at most 0      0.093   0.151   0.076   0.108 / 0.087 / 0.129
clamp_junction_max_v   at most 0      0.261   0.336   0.240   0.34 / 0.24 / 0.33
hv_gate_max_v          at most 5.5    3.43    4.28    3.24    3.79 / 3.19 / 4.35
hv_drain_max_v         at most 10.5   3.00    3.64    2.85    3.35 / 2.82 / 3.67
mim_max_v              at most 5.0    4.15    4.45    3.99    4.19 / 3.97 / 4.45
left_m3_v              no row         0.002   0.003   0.330   0.003 / 0.342 / 0.004
eff_full_pct           no row         52.3    43.9    50.6
=====================  =============  ======  ======  ======  ====================================

The pump keeps its capacity at every crossing, and X4 with 37.1 uA stays above ss_cold. At X4
the slow devices do not finish M3's transfer into the larger kick capacitors, 0.33 V being left
across it, as at ss_cold (see Gate drive of the main pump). X3 gives the largest
stage_junctions figure, 0.151 V on M3, above ff_hot. We have not traced why the lighter kick
capacitors raise it.

The first run of the crossings found a fault at X2. An earlier circuit had dead-time clamps on
G2 to G4, and at X2 the clamp of M4 conducted through the transfer, because its control line,
a line swing above VDD, sat 1.05 V below N4. M4 ended its transfer with 0.07 V of source-gate
voltage (see Design failures). The clamps are out, and the case is kept as the row
transfer_on_low_supply, which holds vsg_end_min_v at ff_hot with VDD at 1.62 V at or above
1.17 V, abs(Vt) of pfet_g5v0d10v5. The table above is the circuit without them.

Divider and comparator
----------------------

=======================  =============  =======  =======  =======  ==============================
Figure                   Limit          X2       X3       X4       CI (trip, signoff run)
=======================  =============  =======  =======  =======  ==============================
vlcd_error_pct, sigma    at most 2      0.232    0.226    0.238    0.218 tt, 0.236 ss_cold,
of 30 (%)                                                          0.226 ff_hot
vlcd_error_pct, worst    none           -0.92    -0.96    -0.92    -0.92 / -0.94 / -0.94
of 30 (%)                                                          (Divider and comparator,
                                                                   Results)
=======================  =============  =======  =======  =======  ==============================

The row is met with a wide margin. With the trip bench's 1 ns STRB edge the sigma stays within
0.22 to 0.24 % over every corner and crossing. It is set by the mismatch of the comparator and
the string, and the resistor corner moves the whole string together, which leaves its ratio in
place.

Start-up
--------

=======================  ==================  =======  =======  =======  =====================
Figure                   Limit               X2       X3       X4       CI ss_cold (startup,
                                                                        signoff run)
=======================  ==================  =======  =======  =======  =====================
t_4v5_us                 at most 50          14.1     12.3     17.5     24.9
                         (ss_cold)
junction_peak_v          no row              1.015    1.064    1.166    1.160
well_substrate_peak_v    no row              -0.211   -0.218   -0.192
vsg_peak_v               no row              2.70     3.20     2.72
gate_min_v               no row              -1.20    -1.46    -1.26
=======================  ==================  =======  =======  =======  =====================

Start-up is met at every crossing. X4, the slowest, takes 17.5 us against the ss_cold figure
above. With the same slow transistors the larger kick capacitors start the pump faster, which
confirms ss_cold with its low capacitance as the start-up corner. The junction peak is N3 over
W4 at every crossing. It is a held well, which has no start-up mode (Design review, V1).

Rows missed at the crossings
----------------------------

No block stops working at a crossing now, and every run produced all its figures. The rows
below miss, and they are not mended. Each misses at the CI corners too and stands in
signoff/pending.

- gate_overdrive: 1.298 V at X2, 1.542 V at X3 and 1.272 V at X4, against at least 1.67 V.
  The row holds at ss_cold only.
- gate_reverse: 0.364, 0.405 and 0.338 V, against at most 0 V.
- stage_junctions: 0.093, 0.151 and 0.076 V, against at most 0 V. X3 is its worst case.
- clamp_junctions: 0.261, 0.336 and 0.240 V, against at most 0 V.

Every other row met at every crossing, clkgen_timing, trip and startup included. All figures
are from `make crossings` (signoff sim, schematic) on the circuit of the CI run above.
