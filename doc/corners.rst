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
                                                             clamp_junctions
trip                    divider, comparator                  untrimmed_sigma (30 fixed-seed samples)
startup                 whole circuit, skip_ctrl included    startup
======================  ===================================  ==========================================

``make crossings`` runs the twelve simulations, two at a time, each into its own folder
build/crossings/BENCH/CASE with its log beside it, and exits non-zero if any run fails. signoff
sim exits non-zero when a figure misses a row, so the target fails as long as the stage rows
listed below miss. Every figure in the tables is from ``make crossings`` (signoff sim on the
schematic) unless its column says otherwise. We ran the target twice, and both runs gave the
same figures. A row that CI judges only at one corner is still printed at every crossing.

Clock generator
---------------

==================  =============  =========  =========  =========  ===============================
Figure              Limit          X2         X3         X4         CI, clean clone (schematic)
==================  =============  =========  =========  =========  ===============================
dead_min_ns         at least 0     0.693      0.336      1.318      0.34, worst at ff_hot
window1_ns          at least 50    72.78      78.91      62.97      62.98, worst at ss_cold
window2_ns          at least 50    80.27      84.29      72.50      72.50, worst at ss_cold
skip_kick_max_v     at most 0.05   4.0e-5     7.1e-5     1.3e-8
==================  =============  =========  =========  =========  ===============================

Every row is met. The timing bench loads clkgen with ideal capacitors, so the kit's passive
corners do not reach it. X3 repeats ff_hot and X4 repeats ss_cold to the digits quoted from
CI, and the stage bench is the one that sees clkgen drive the MIM kick capacitors. At X2 the
fast cells at 1.62 V roughly double the smallest handshake margin against ff_hot.

Pump stage
----------

=====================  =============  ======  ======  ======  ====================================
Figure                 Limit          X2      X3      X4      CI tt / ss_cold / ff_hot (stage,
                                                              signoff run, schematic)
=====================  =============  ======  ======  ======  ====================================
capacity_ua            at least 26.1  50.6    65.1    37.8    59.9 / 29.9 / 82.8
vsg_end_min_v          at least 1.67  1.298   1.545   1.267   1.32 / 1.25 / 1.55
                       (ss_cold)
vsg_block_max_v        at most 0      0.826   0.946   0.771   0.84 / 0.72 / 1.00
vsg_peak_max_v         at most 5.5    2.09    2.70    1.88    2.71, highest of the three
junction_max_v         at most 0      0.087   0.141   0.068   0.095 / 0.083 / 0.116
clamp_junction_max_v   at most 0      0.613   0.759   0.626   0.69 / 0.62 / 0.77
eff_full_pct           no row         53.7    44.6    51.8
=====================  =============  ======  ======  ======  ====================================

The pump keeps its capacity at every crossing, and X4 with 37.8 uA stays above ss_cold. At X4,
however, the slow devices do not finish the transfer into the larger kick capacitors: 0.40 V
is still across M3 at the end of its window (left_m3_v), and 0.18 V across M2 and M4, against
at most 0.01 V at X2 and X3. No row judges that figure, but it is the slow-corner overdrive
shortfall showing up as lost charge.

X3 gives the largest stage_junctions figure seen so far, 0.141 V on M3, above the 0.116 V of
ff_hot. We have not traced why the lighter kick capacitors raise it. Its gate_reverse and
clamp_junctions figures lie within the range of the CI corners.

Divider and comparator
----------------------

=======================  =============  =======  =======  =======  ==============================
Figure                   Limit          X2       X3       X4       CI and signoff sim
=======================  =============  =======  =======  =======  ==============================
vlcd_error_pct, sigma    at most 2      0.232    0.226    0.238    0.218 tt (signoff run),
of 30 (%)                                                          0.236 ss_cold and 0.226 ff_hot
                                                                   (signoff sim)
vlcd_error_pct, worst    none           -0.92    -0.96    -0.92    -0.92 / -0.94 / -0.94
of 30 (%)                                                          (Divider and comparator,
                                                                   Results)
=======================  =============  =======  =======  =======  ==============================

The row is met with a wide margin. The sigma stays within 0.218 to 0.238 % over every corner
and crossing. It is set by the mismatch of the comparator and the string, and the resistor
corner moves the whole string together, which leaves its ratio in place.

Start-up
--------

=======================  ==================  =======  =======  =======  =====================
Figure                   Limit               X2       X3       X4       CI ss_cold (startup,
                                                                        signoff run)
=======================  ==================  =======  =======  =======  =====================
t_4v5_us                 at most 50          13.9     12.3     17.1     23.5
                         (ss_cold)
junction_peak_v          no row              1.030    1.083    1.168
well_substrate_peak_v    no row              -0.210   -0.221   -0.174
vsg_peak_v               no row              2.72     3.21     2.69
gate_min_v               no row              -1.28    -1.55    -1.35
=======================  ==================  =======  =======  =======  =====================

Start-up is met at every crossing. X4, the slowest, takes 17.1 us against 23.5 us at ss_cold.
With the same slow transistors the larger kick capacitors start the pump faster, which confirms
ss_cold with its low capacitance as the start-up corner. The junction peak is N3 over W4 at
every crossing. It is a held well, which has no start-up mode (Design review, V1), and no row
holds it yet. Each run took 5 to 10 CPU minutes.

Rows missed at the crossings
----------------------------

No block stops working at a crossing, and every run produced all its figures. The rows below
miss, and they are not mended. The circuit is unchanged since the CI run quoted above.

- gate_overdrive: 1.298 V at X2, 1.545 V at X3 and 1.267 V at X4, against at least 1.67 V.
  The row holds at ss_cold only, where it misses at 1.25 V, so the crossings add no new case.
- gate_reverse: 0.826 V at X2, 0.946 V at X3 and 0.771 V at X4, against at most 0 V, as at
  every CI corner.
- stage_junctions: 0.087 V at X2, 0.141 V at X3 and 0.068 V at X4, against at most 0 V. It
  misses at every CI corner too, but X3 is now its worst case.
- clamp_junctions: 0.613 V at X2, 0.759 V at X3 and 0.626 V at X4, against at most 0 V, as at
  every CI corner.

Every other row met at every crossing, clkgen_timing, trip and startup included.
