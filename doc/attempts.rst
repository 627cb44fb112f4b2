Attempts on the well bias
=========================

The stage_junctions row asks that no p+ node of a transfer device's well rise above the well,
and the specification asks the same through start-up, skips and EN falling. Every attempt below
changed xschem/pumps.py and xschem/clkgen.py and ran the stage bench (clkgen, auxpump and
mainpump at full duty, VLCD held at 5.0 V) through `signoff sim` on the schematic. The figure is
junction_max_v, the highest p+ node in W1 to W5 over its well, with its worst device. Attempts 1
and 2 and steps 3a to 3e had five CK units. The last line is the circuit as it stands, with seven,
from the stage run of `signoff run` in .ci/run on a clean clone.

=====  ===========================================================  ================  =========
Try    Change                                                       Junction, V       Capacity
=====  ===========================================================  ================  =========
base   first circuit's cross-coupled well pairs                     0.865 tt (M3)     24.8 uA
                                                                    0.779 ss_cold     ss_cold
                                                                    0.868 ff_hot
1      held wells: hold switch MH pulsed by WAN, WBN; restore pair  0.98 tt (M3)      41.7 uA
       with P on the opposite pulse line; start-up followers from                     tt
       the upstream node gated by the downstream node
2      followers replaced by source followers gated by Gk, so the   1.13 tt (M1)      41.1 uA
       well sits on the source through the transfer                                   tt
3a     held wells only, P on KAN and KBN, 0.45 pF well reservoirs   0.65 tt (M1)      42.1 uA tt
3b     P on its own line, PAN falling with the gate line            0.15 tt
3c     2.5 ns delay from ENA and ENB to the kick predrives          0.37 tt           rejected
3d     pulses end as KAN or KBN falls                               0.165 tt          20.0 uA
                                                                    0.146 ss_cold     ss_cold
                                                                    0.196 ff_hot
3e     gate clamps 10/0.5 to 20/0.5                                 0.150 ss_cold     20.7 uA
3      P high only inside the pulse (nor2 of WAN and OPENA), seven  0.095 tt          29.9 uA
       CK units, KAN and KBN held at VDD (CI run)                   0.083 ss_cold     ss_cold
                                                                    0.116 ff_hot
=====  ===========================================================  ================  =========

- Attempt 1: the followers pulled each well down to its upstream node every time the downstream
  node fell, and the restore pair left H below a well that had just risen, so the hold switch
  stayed half on. See Design failures.
- Attempt 2: whenever the source follower lowered a well, its floating H and P nodes stayed at
  the old level, up to 1 V above the well.
- Attempt 3 holds every well at its downstream node's peak. In regulation it cuts the forward
  bias to about 0.1 V, which is the well's lag on the kick edge and its droop under the floating
  P node. It has no start-up mode: from 0 V every well is forward biased by about 1.1 V for many
  cycles (stage_startup in the CI run, 1.69 V at tt, 1.54 V at ss_cold, 1.84 V at ff_hot, worst at M1). The review of this scheme (Design review, V1 to V7)
  found the start-up mode, a larger gate swing and a bias for the clamp wells still to do.

Attempt 3 is kept. It is the best of the three, and the rows stage_junctions and pump_junctions
stay in signoff/pending with its figures.

Attempts on a well bias with one stable state
=============================================

The held wells of attempt 3 above restored each hold gate through a cross-coupled pair, which
latched with every hold switch on after a real start-up (design review S6). The scheme below
replaces the pair by a restore device whose gate is driven. Its rows are stage_junctions,
startup_junctions, startup_regulating_junctions and startup_hold_gates, and it was judged by
the figures of the benches that start where a start-up leaves the pump: stage and
stage_startup through `signoff sim`, and the startup and regulation benches on the whole
circuit. "Schematic" figures simulate mainpump as its schematic and "extracted" ones its
drawn layout, always with auxpump extracted. The stage decks start every hold gate on its well,
except the schematic stage runs of attempt 1, which started every hold gate at its EN-low
level.

=====  ==============================================  ===================  ==========
Try    Change                                          Figure               tt / ss_cold / ff_hot
=====  ==============================================  ===================  ==========
1      MRHk's gate on the next transfer gate line;     stage, schematic     0.110 / 0.126 / 0.122
       restore pair, restore nodes, CPk, PAN and PBN   stage, extracted     0.188 / 0.177 / 0.176
       removed                                         stage_startup        1.090 / 1.129 / 1.027
2      attempt 1 with MHk 8/0.5 instead of 4/0.5       stage, schematic     0.115 (tt only)
                                                       stage_startup, sch.  1.133 (tt only)
3      attempt 1 with each hold pulse started when     stage, schematic     0.068 / 0.084 / 0.095
       both kicks of its phase are sensed high         stage, extracted     0.141 / 0.138 / 0.153
       (nand3 of the phase enable, HIGH13 or HIGH24    stage_startup        1.093 / 1.136 / 1.033
       and the gate line) instead of with the enable
=====  ==============================================  ===================  ==========

The figure is junction_max_v, the highest p+ node of any transfer well over its well, in volts;
stage_startup is extracted. The whole-circuit figures of attempts 1 and 3 at 20 uA:

=======================================================  ==============  ==========================
Figure                                                   Attempt 1, tt   Attempt 3, tt / ss_cold /
                                                                         ff_hot
=======================================================  ==============  ==========================
Start-up: EN to 4.5 V (us)                               13.66 (sch.)    13.08 / 38.30 / 9.26
Regulating after start-up: transfer junctions (V)        0.113 (sch.)    0.140 / 0.137 / 0.205
Regulating after start-up: clamp junctions (V)           0.368 (sch.)    0.358 / 0.309 / 0.421
Regulating after start-up: largest hold gate offset (V)  0.067 (sch.)    0.140 / 0.137 / 0.119
Regulating after start-up: ripple (mV)                   68.0 (sch.)     72.9 / 41.5 / 91.2
Regulating after start-up: efficiency (%)                46.6 (sch.)     46.4 / 45.3 / 39.7
regulation: ripple (mV)                                  72.7            72.7 / 42.5 / 97.2
regulation: efficiency (%)                               45.2            45.1 / 44.5 / 40.8
regulation: transfer junctions (V)                       0.188           0.140 / 0.137 / 0.263
=======================================================  ==============  ==========================

The start-up runs are the startup bench (extracted, except where marked "sch."), and the
regulation runs the held-code regulation bench, both through `signoff sim`.

- Attempt 1 took the second stable state away. From every hold gate at its EN-low level, the
  stage bench settles to the figures that the hand-set state gave before (0.110 V at tt on the
  schematic against 0.095 V), and in the start-up run every hold gate sits within 0.07 V of its
  well. Ripple and efficiency are back to their hand-set figures. The restore capacitors and
  their 5.0 to 5.6 V went with the pair.
- Attempt 2 widened the hold switch to cut the lead of each node over its well on the kick
  edge. The figure did not move, so that lead is not set by the switch's resistance, and the
  attempt was not carried further.
- Attempt 3 starts each pulse halfway up the kick. A pulse that starts with the phase enable
  connects the held well to its node while the node is still a whole kick below it, and the
  well drains into the node before the kick lifts both. Starting later cut the full-duty figure
  by about a third and the regulating chain junctions to about 0.013 V at tt. What is left in
  regulation is the hold gate, which rises up to 0.14 V (tt) and 0.26 V (ff_hot) above its
  well. Design review D2 gives one way this happens; which edge sets the figure was not traced.
  Its largest offset between pulses after a start-up is 0.137 V at ss_cold, over the 0.1 V of
  startup_hold_gates, where attempt 1 gave 0.067 V at tt on the schematic. With MHk 8/0.5 the
  full-duty figure was 0.073 V at tt on the schematic, no better.

Attempt 3 is kept. None of the three touches the start-up figure (1.03 to 1.14 V, worst on
W4): while the drive exceeds the kick, the upstream node rises above a well held at its
downstream node's peak, and that needs the start-up mode of design review D1, which is not
built. The rows stage_junctions, startup_junctions and startup_regulating_junctions stay in
signoff/pending with the figures of attempt 3.

Attempts on the start-up junctions
==================================

The startup_junctions row asks that no p+ node of a transfer well rise above the well from the
disabled state to 4.5 V (stage_startup). With the well bias of attempt 3 above, it gives 1.09
to 1.14 V, worst on W4 at every corner. The waveforms at tt show two causes:

- The first pumped cycle sets the figure. With EN low every well sits at its node's level
  (1.70, 1.50, 1.11, 0.72 and 0.35 V for W1 to W5 at tt), and the first kick lifts N1 from
  1.65 to 3.0 V in about 0.9 ns. A 4/0.5 um hold switch cannot pull 0.5 to 0.6 pF of well up at
  1.5 V/ns; 16/0.5 um still leaves 0.58 to 1.04 V.
- Until the peaks of each device's two nodes cross, the upstream node's kicked level is above
  a well held at the downstream node's peak. They cross at VLCD of about 1.6 V for M4, 2.0 V for
  M3 and 2.5 V for M2, at 20 uA into 200 pF. N4's peak leads VLCD throughout, so W5 needs no
  change.

Each attempt below ran on a copy on the schematic, at tt only, through `signoff sim` of
stage_startup from the disabled state (junction_max_v with M1, M2, M3, M4 and Mr in order).
None was kept.

=====  ===========================================================  ======================
Try    Change                                                       junction_max_v (V)
=====  ===========================================================  ======================
base   attempt 3 of the well bias                                   1.155: 1.02 / 1.05 /
                                                                    1.06 / 1.16 / 0.88
1      an upstream hold switch (4/0.5 um from N(k-1) to Wk, k = 2   1.126: 1.02 / 1.03 /
       to 4) on the opposite pulse line, with its own gate          1.04 / 1.13 / 0.88
       capacitor and a restore device gated by Gk, always on
2      the same on two new lines that fire only while READY is      1.105: 0.83 / 0.96 /
       low, and the first two pumped cycles' pulses started before  0.99 / 1.10 / 0.87
       the kick by two flip-flops cleared by EN
3      attempt 2 with the hold and upstream switches at 16/0.5 um   1.039: 0.58 / 0.73 /
                                                                    0.78 / 1.04 / 0.81
=====  ===========================================================  ======================

- Attempt 1 holds each well at the higher of its two peaks only in part: each pulse drags the
  well down to the lower of the two, and the line's return leaves that switch's gate above the
  dragged well, by 0.2 to 0.75 V (the same effect as design review D2). Always on, the upstream
  pulses keep 0.3 to 0.44 V of forward bias into regulation.
- Attempt 2 cost nothing measurable in regulation once READY was high (stage at tt: 0.068 V,
  57.0 uA and 49.6 % against 0.068 V, 57.1 uA and 49.7 %). A copy with only the upstream
  switches pulsing held the figure at or below 0.31 V from the second pumped cycle until M4's
  peaks crossed, and then grew to 0.63 V by VLCD = 4.3 V, so READY is too late a hand-over for
  two of the three stages.
- Attempt 3 shows that a wider switch only partly follows the first kick.

What is left to try is a slower first kick, with the slew of the kick drivers limited for the
first few pumped cycles and the pulses of those cycles started before the kick (an estimate,
not a run, gives about 0.25 V of lag with 4/0.5 um switches at a 20 ns edge), and an upstream
hold that hands over at each stage's own crossing. The row stays in signoff/pending with the
figures of attempt 3 of the well bias.

Attempts on the pump's capacity at ss_cold
==========================================

These attempts were made on the first circuit, with five CK units and the stage bench's ideal
kicks. The capacity was then met by seven CK units after the well bias changed (see Gate drive
of the main pump).

The load_headroom row asks that at most 80 % of clock cycles be pumped at 20 uA, which needs
26.1 uA of capacity at 5.0 V at ss_cold with the divider current. The whole circuit pumps
84.5 % of cycles there (regulation bench at ss_cold, schematic), so it carries about 24.8 uA.
The same pump with ideal kicks and 80 ns phases carries 27.1 uA (stage bench at ss_cold,
schematic), against 29.4 uA with ideal switches, so the shortfall comes from the real phase
windows of clkgen (65 ns and 74 ns at ss_cold) as much as from the transfer devices. The
start-up row at ss_cold misses for the same reason.

Each attempt below changed one set of sizes in xschem/pumps.py on a copy and ran the stage bench
at ss_cold through `signoff sim`. None was kept.

=====  ===============================================  ============  ===============
Try    Change                                           Capacity, uA  Vsg at end, V
=====  ===============================================  ============  ===============
base   M1 to Mr 40/0.5, clamps 10/0.5, Ca and Cb 18 um  27.07         1.26
1      M1 to Mr 80/0.5 in 8 fingers                     26.12         1.18
2      clamps 20/0.5 in 4 fingers                       27.40         1.27
3      M1 to Mr 60/0.5 with Ca and Cb 22 um             26.75         1.22
4      Ca and Cb 22 um                                  26.63         1.26
5      Ca and Cb 22 um with clamps 20/0.5               26.85         1.28
6      clamp wells on the higher of VDD and the node    26.99         1.26
7      no well-to-substrate junctions (reference only)  28.19         1.32
=====  ===============================================  ============  ===============

Wider transfer devices load the gate kick and lower the overdrive more than they lower the
on-resistance. A larger Ca or Cb also lowered the capacity, which we have not traced. The
stronger clamp gains 1.2 %, short of the 5 % the row needs. On the extracted pumps the same change
of Ca and Cb to 22 um gained 10 %, because there it restores gate swing that the drawn clamps
take (see Design failures, Gate swing lost to the drawn gate clamps). The remaining routes are the
doubled kick (a 2 VDD gate swing), which restores the overdrive that a single VDD kick cannot
give at 1.62 V, and a shorter handshake chain in clkgen, which lengthens both transfer windows.

Attempts on the 1.8 V nodes while regulating
============================================

The thin_oxide_regulating row asks that no terminal of a 1.8 V device rise above 1.98 V while
regulating at ff_hot, where VDD is 1.98 V, and thin_oxide_en_low the same after EN falls. The
figures come from the enlow bench at ff_hot on the schematic through `signoff sim`, except the
last line, which is the enlow run of `signoff run` in .ci/run on a clean clone.

=====  ==========================================================  ==========  ========
Try    Change                                                      Regulating  After EN
=====  ==========================================================  ==========  ========
base   first circuit, drawn devices only watched                   2.53 KAN    2.08
1      KAN and KBN final PMOS sixteen times wider                  2.04 KAN
2      60/0.15 um hold PMOS on KAN and KBN, delay elements with    2.17 KB     2.01
       their long gate held on, comparator reset from a delayed
       STRB with an output equalizer
3      KB inverter four times wider, kit-cell nets watched too     2.14 KAN    2.07
=====  ==========================================================  ==========  ========

- Attempt 1 was measured on a copy of the stage bench at ff_hot with its waveforms saved, not on
  enlow. A wider final device only lowers the resistance through which
  the charge that the gate kicks push into the line returns to VDD, and sixteen times the width
  still left 60 mV, at a large cost in predriver load.
- Attempt 2 returns that charge through a hold device that is on only while the line is high,
  and fixed the delay nodes (-0.45 V to -0.03 V) and the comparator's latch (2.28 V to 2.01 V).
  KB in auxpump, which has the 20/0.5 um clamp gate of M1 as its load, then set the figure.
- Attempt 3 widened the KB inverter (KB 2.12 V). Watching the kit cells' nets showed that their
  outputs rise 0.05 to 0.16 V above VDD when their inputs switch (ENB 2.13 V, LOW 2.09 V, WAN
  2.07 V, PUMP 2.06 V), and after EN falls a skip_ctrl node reaches 2.07 V. The lowest node is
  PBN at -0.15 V, within the -0.3 V of thin_oxide_regulating_min.

Both rows stay in signoff/pending with the figures of attempt 3.

Attempts on the gate reverse drive
==================================

The gate_reverse row asks that no transfer device see its downstream terminal above its gate
while that terminal is the higher one. On the stage bench the worst case is the rising edge of
the downstream kick. K1 rises from 0 to 1.58 V in about 1 ns at tt, and the clamp must pull the
gate and its 0.65 pF Ca or Cb, whose line is held at VDD, up behind the node. The gate lags by
about the clamp's on-resistance times that charge. Attempts 1 and 2 widened the gate clamps MS1
to MS5 and changed nothing else, and attempt 3 slowed the rising kick edge in clkgen on the
circuit of attempt 2 with the 16/0.5 pairs. Their figures come from the stage deck that `signoff sim` wrote at each corner, with
the auxpump or clkgen netlist edited and run through ngspice on the same models. The kept line
is `signoff sim` of the stage bench. All are on the schematic. The capacity is
stage.capacity_ua and the junction figure stage.junction_max_v.

=====  ===========================================  =====================  ==============  =====================
Try    Change                                       Reverse drive, V       Capacity, uA    Junction, V
                                                    tt / ss_cold / ff_hot  ss_cold         tt / ss_cold / ff_hot
=====  ===========================================  =====================  ==============  =====================
base   clamps 20/0.5 in 4 fingers                   0.84 / 0.72 / 1.00     29.9            0.095 / 0.083 / 0.116
1      clamps 40/0.5 in 8 fingers                   0.57 / 0.47 / 0.65     29.8            0.101 / 0.082 / 0.117
2      clamps 80/0.5 in 16 fingers                  0.36 / 0.30 / 0.47     28.2            0.103 / 0.084 / 0.123
3      kick rise predrive MNPGk 1/0.15 to 0.42/0.5  0.22 at tt             58.4 at tt      0.152 at tt
kept   2, with the KB inverter four times wider,    0.35 / 0.33 / 0.44     28.1            0.107 / 0.085 / 0.129
       the clamp well pairs 16/0.5 (below) and
       120/0.15 hold PMOS on KAN and KBN
=====  ===========================================  =====================  ==============  =====================

- Attempt 1 cut the lag by about a third at every corner, and the capacity and the junction
  figure hardly moved.
- Attempt 2 cut it by more than half. The larger drain junctions on each gate take part of the
  gate kick, so the capacity at ss_cold fell to 28.2 uA, still above 26.1 uA, and the main
  wells' forward bias rose by 7 mV at ff_hot. The 80/0.5 clamp of M1 also pushed KB to 2.05 V at
  tt, so the KB inverter was widened from 4/0.15 and 2/0.15 um to 16/0.15 and 8/0.15 um in the
  kept circuit, which holds KB within 2.08 V on the stage bench at ff_hot (2.07 V before).
- Attempt 3 made the NMOS that pulls each kick driver's PMOS gate down weaker, so the kick rises
  later and more slowly. The reverse drive fell to 0.22 V at tt (0.17 V with 0.42/1 um), but the
  well hold pulse, which starts with the phase enable, then opens before the kick rises and
  drains each held well into its node's low level, as in step 3c of Attempts on the well bias.
  W1 fell from 3.29 to 3.20 V before K1 rose, and the main wells' forward bias rose to 0.152 V
  (0.192 V with 0.42/1 um). It was rejected at tt, and the kick predrives are unchanged.

Attempt 2 is kept. The row still misses, by 0.33 to 0.44 V. A wider clamp only shortens the
lag, and the gate can lead its node only if its charge comes from the kick edge itself. A
capacitor from the downstream kick to the gate would do that, but it takes from the KAN or KBN
kick in the same ratio, and at ss_cold the overdrive has no margin for it.

The faster gate also returns the charge of Ca and Cb to KAN and KBN in a sharper pulse. On the
stage bench at ff_hot KAN peaked at 2.25 V and KBN at 2.22 V, against 2.18 V and 2.16 V with the
20/0.5 clamps (2.24 V and 2.21 V with 40/0.5 clamps), and the enlow bench at ff_hot (signoff
sim) gave 2.22 V on KAN while regulating, against 2.14 V in the CI run of the 20/0.5 circuit.
The hold PMOS devices on KAN and KBN in clkgen (MHKAN, MHKBN) were widened from 60/0.15 to
120/0.15 um, which brings KAN to 2.14 V on the stage bench and the enlow figure to 2.12 V
(KBN). Because the lines then ride up
less with the gates, the reverse drive rose by 0.02 to 0.03 V, to the kept line of the table.

Attempts on the gate clamp wells
================================

The clamp_junctions row asks that no p+ node of a gate clamp MSk rise above its own n-well Xk.
The stage bench counts the gate Gk and both chain nodes around the device, because the well
pairs MXAk and MXBk have their p+ terminals on those nodes. In the first circuit each well
followed the higher chain node through two 1/0.5 um cross-coupled devices, which act only once
the nodes differ by a threshold and are too small to charge the well behind the kick edge. The
worst case was the downstream node over the well on its rising kick edge. The figures come from
the same kinds of run as in Attempts on the gate reverse drive. Attempt 1 used the 20/0.5
clamps, and attempts 2 and 3 the 80/0.5 clamps of that section. Start-up figures are given in
Well bias of the main pump.

=====  ===========================================  =====================  ==============  =============
Try    Change                                       Clamp wells, V         Capacity, uA    Reverse, V
                                                    tt / ss_cold / ff_hot  ss_cold         ss_cold
=====  ===========================================  =====================  ==============  =============
base   pairs 1/0.5, clamp well est. 60 um2          0.69 / 0.62 / 0.77     29.9            0.72
1      each clamp in the held well Wk of its        0.074 / 0.051 / 0.085  21.2            0.73
       device (W1 to W5 as ports), pairs removed
2      pairs 16/0.5 in 4 fingers, clamp well        0.34 / 0.24 / 0.33     28.1            0.33
       est. 200 um2 (kept circuit, signoff sim)
3      5 um capacitors from both chain-node kicks   0.33 / 0.30 / 0.47     27.7            0.30
       to each Xk, on attempt 2 with 8/0.5 pairs
=====  ===========================================  =====================  ==============  =============

- Attempt 1 puts every clamp well at its downstream node's peak, as Wk is held, and the clamp
  figure falls to the main wells' own lag on the kick edge. The well is then a full kick above
  the clamp's source while the clamp brings the gate down after the node has fallen. The body
  effect leaves the gate higher when the gate kick starts. At ss_cold M1 ended its transfer with
  1.52 V of source-gate voltage instead of 1.67 V, M2 and M4 left 0.44 V and 0.40 V across them
  instead of 0.18 V, and the capacity fell to 21.2 uA against the 26.1 uA that pump_capacity
  needs. The main wells rose to 0.113, 0.097 and 0.131 V. It was rejected at the stage bench, so
  it was not run at start-up.
- Attempt 2 keeps the pairs and makes them strong enough to follow the kick. At tt, with the
  80/0.5 clamps, 1/0.5 pairs gave 0.51 V, 4/0.5 gave 0.45 V, 8/0.5 gave 0.38 V (0.38, 0.30 and
  0.38 V at the three corners through `signoff sim`), 16/0.5 gave 0.34 V and 32/0.5 gave 0.31 V.
  32/0.5 pairs gave 0.39 V at ff_hot, worse than 16/0.5, because while the node falls with the
  upstream node low MXBk ties the well to the falling node before the clamp has brought the gate
  down. The same happened at tt with 16/0.5 pairs on the 20/0.5 clamps (0.54 V).
- Attempt 3 tried capacitors on the wells. Capacitors of 5 um from the kicks of both chain nodes
  (K1 to X1 and X2, K2 to X2 and X3, and so on to K4 on X4 and X5) bring the well up with each
  kick, and cut the figure of X5, which has only N4 kicking, from 0.38 to 0.08 V at tt. On X1 to
  X4 each capacitor loads the other node's edge, and at ff_hot the wells then fall with K1 ahead
  of their gates. 8 um capacitors gave 0.45 V at tt. A 10 um capacitor from each well to VSS
  gave 0.67 V at tt and one to the downstream node 0.80 V, both slowing the well on the edges.
  None was kept.

Attempt 2 is kept. The row still misses, by 0.24 to 0.34 V. What remains is the well's lag on
the kick edge and its drop when the gate kick drags it down through the clamp's drain junction
while neither pair conducts (see Well bias of the main pump). The clamp well needs the higher
of three terminals, and a pair switches between two. A well held at its peak, as attempt 1 did,
without a full kick of body bias on the clamp, is what remains to be found.

Attempts on the gate overdrive
==============================

The gate_overdrive row asks that every transfer device end its transfer with at least 1.67 V
of source-gate voltage at ss_cold, abs(Vt) of pfet_g5v0d10v5 (1.17 V) plus 0.5 V. The stage
bench takes the figure, vsg_end_min_v, as KAN or KBN rises through 10 % of VDD at the end of the
transfer. Every attempt added dead-time clamps MDk to auxpump in xschem/pumps.py, in parallel
with the gate clamps MSk and in the same clamp wells Xk. Each ran the stage bench through
`signoff sim` on the schematic at ss_cold first and, if it held there, at tt and ff_hot and
stage_startup at ff_hot. The new devices were added to the rating lists of stage and
stage_startup. The base line
is `signoff sim` of the stage bench at ss_cold on the circuit of Gate drive of the main pump, and
its tt and ff_hot figures are that note's.

=====  ===============================================  ==========  ========  ===================  =====================
Try    Change                                           Vsg at      Capacity  Reverse drive, V     Junction, V
                                                        end, V      uA                             tt / ss_cold / ff_hot
                                                        ss_cold     ss_cold   tt / ss_cold / ff
=====  ===============================================  ==========  ========  ===================  =====================
base   clamps MSk on the upstream node, MS1 on KB       1.246 M3    28.2      0.35 / 0.32 / 0.44   0.107 / 0.087 / 0.129
1      MD2 on K1, MD3 and MD4 on K2 and K1 lifted by    0.722 M4    37.1      0.57 at ss_cold      0.088 at ss_cold
       VDD (U2, U1); K1 and K2 added to the ports
2      MD2 on KA (inverted KAN), MD3 on KB lifted by    1.273 M4    31.9      0.35 / 0.37 / 0.43   0.113 / 0.093 / 0.142
       VDD (VB), from a KA, KB doubler
3a     2 with MD4 on VA and Ca, Cb 22 um (0.97 pF)      1.331 Mr    35.7      0.40 / 0.29 / 0.50   0.130 / 0.100 / 0.147
3b     2 with MD4 on VA, Ca, Cb 18 um, KA inverter      1.281 Mr    37.4      0.35 / 0.25 / 0.44   0.137 / 0.103 / 0.146
       16/0.15 and 8/0.15 um
=====  ===============================================  ==========  ========  ===================  =====================

- Attempt 1 drove the clamps from the kick lines, which turn them off 3 ns before the gate
  line falls. MD2 to MD4 were 20/0.5 um in four fingers, and U1 and U2 came from a
  cross-coupled nfet_g5v0d10v5 doubler with 10 um capacitors from K1 and K2. M2 and M3 ended
  at 1.88 and 1.80 V with under 4 mV left across them. U1 rose only to 2.83 V while N4 reached
  4.12 V in the transfer, so MD4 conducted, G4 rose from 2.15 to 3.28 V through it and M4
  ended at 0.72 V. Because each gate now started its kick at the node's low level, it came back
  below the node's end level when KAN or KBN rose, and stayed there until the kick line fell
  and turned the dead-time clamp on. M2's reverse drive rose to 0.57 V as K1 fell. It was
  rejected at ss_cold.
- Attempt 2 turns each clamp on when its gate line rises, so the gate is on its node again
  before the upstream kick falls, and needs no new ports. KA comes from an inverter like KB's,
  and VB from a doubler of two 2/0.5 um nfet_g5v0d10v5 ties with 14 um (0.4 pF) capacitors
  from KA and KB, which lifts VB from 1.53 to 3.03 V at ss_cold. M4 had no dead-time clamp:
  with N3 higher, MS4 now left G4 1.07 V above N4 and M4 ended at 1.27 V with 0.41 V left
  across it. The clamps turn off while their line falls, so they take part of the kick (M2
  1.66 V against 1.88 V in attempt 1).
- Attempt 3a adds MD4 on VA and the larger Ca and Cb. M1 to M4 ended at 1.71, 1.85, 1.80 and
  1.70 V, and Mr at 1.33 V. The capacity at tt and ff_hot fell to 54.0 and 76.3 uA, the
  efficiency at full duty to 47.2 and 43.6 %, and the reverse drive rose by 0.05 to 0.06 V at
  tt and ff_hot, because the clamps must bring the larger capacitors up behind each kick. While a device blocks, its gate follows the
  downstream node through the clamp with KAN or KBN held at VDD, so Ca or Cb loads the node's
  kick like a capacitor to a quiet node. By the capacitor ratio, 0.97 pF takes about 2 % more
  of every node's swing than 0.65 pF. That is the likely cause of the capacity lost here and
  of the untraced loss with 22 um capacitors in Attempts on the pump's capacity at ss_cold.
- Attempt 3b keeps 18 um. With a KA inverter of 8/0.15 and 4/0.15 um, KA reached 2.20 V while
  regulating at ff_hot (enlow, signoff sim), because MD4's gate follows G4 up when KAN rises
  and CUA passes that step to KA. The KA inverter is therefore the size of the KB inverter,
  which holds KA at 2.12 V. VA reaches 3.0 V in the transfer, and G4 rises by only 0.07 V
  through MD4 at ss_cold. The figures of attempt 3b are given below.

Attempt 3b against the base circuit, stage and stage_startup at each corner (signoff sim,
schematic, base start-up figures from Well bias of the main pump and Gate drive of the main
pump):

==============================================  ========================  ========================
Figure                                          Base                      Attempt 3b
                                                tt / ss_cold / ff_hot     tt / ss_cold / ff_hot
==============================================  ========================  ========================
Capacity at 5.0 V, full duty (uA)               58.4 / 28.2 / 81.2        56.3 / 37.4 / 79.0
Efficiency at full duty (%)                     48.9 / 48.5 / 44.8        48.4 / 51.1 / 44.4
Vsg at end of transfer, M2 to M4, worst (V)     1.38 / 1.25 / 1.62        1.93 / 1.65 / 2.09
Vsg at end of transfer, Mr (V)                  1.45 / 1.26 / 1.55        1.44 / 1.28 / 1.56
Left across M3 at end (V)                       0.003 / 0.342 / 0.004     0.002 / 0.002 / 0.003
Reverse drive, worst (V)                        0.35 / 0.32 / 0.44        0.35 / 0.25 / 0.44
Clamp wells, worst (V)                          0.337 / 0.243 / 0.335     0.341 / 0.201 / 0.326
Main wells, worst (V)                           0.107 / 0.087 / 0.129     0.137 / 0.103 / 0.146
g5v0d10v5 gate, worst (V)                                                 4.18 / 3.95 / 4.42
MIM, worst (V)                                                            4.20 / 4.15 / 4.35
Start-up to 4.5 V, stage_startup (us)           12.9 / 39.9 / 9.1         13.1 / 23.3 / 9.1
Peak Vsg through start-up (V)                   2.80 / 2.46 / 3.23        3.05 / 2.62 / 3.47
g5v0d10v5 gate through start-up (V)                                       4.49 / 4.05 / 4.84
MIM through start-up (V)                                                  4.00 / 3.80 / 4.18
Main wells through start-up (V)                 1.69 / 1.54 / 1.84        1.68 / 1.53 / 1.83
==============================================  ========================  ========================

The worst gate stress of attempt 3b is a dead-time clamp, MD2 or MD4 against its drain, well or
source, 0.66 V inside the 5.5 V range through start-up at ff_hot. The drain figures stay under
4.4 V. The stage_skip bench at each corner gave 1.0e-5 to 3.1e-5 V on the main wells and no
forward bias on the clamp wells (0.051, 0.004 and 0.243 V before), with the 8/0.15 um KA
inverter. The KA inverter and the doubler draw about 1.3 pC a cycle from VDD for CUA and CUB,
and Ca and Cb are unchanged. The efficiency at full duty moves by -0.5, +2.6 and -0.4 points,
mostly with the capacity. In regulation at ff_hot (regulation bench, signoff sim, schematic)
attempt 3b gave 89.6 mV of ripple, 40.5 % efficiency and 12.7 uA of supply current without
load, against 93.2 mV, 40.9 % and 11.6 uA for the base circuit on the same bench.

Attempt 3b lifts M2 to M4 above the target at tt and ff_hot and to 1.65 to 1.81 V at ss_cold,
completes M3's transfer at ss_cold and adds 33 % of capacity there, but the row itself gains
only 0.035 V, because Mr sets the figure. It costs the main wells 0.016 V of forward bias at
ss_cold, 0.030 V at tt and 0.017 V at ff_hot. The main wells rise because each device now
conducts as soon as the upstream kick lifts its source, with the gate still on the downstream
node, so the node's peak becomes a short spike on the kick edge that the held well does not
reach. At tt the worst cycle of W3 lies between 0.114 and 0.137 V against 0.099 to 0.108 V in
the base circuit (stage deck at tt run through ngspice with the wells saved).

Attempt 3b was kept at first, because it took the capacity at ss_cold from 8 % above the
26.1 uA that 80 % duty needs (under the 10 % margin of the CK budget, before any layout
parasitic) to 43 % above it. Two cases then showed that a control line of one or two VDD swings
cannot keep a dead-time clamp off through its device's transfer:

- The corner crossings showed MD4 conducting through M4's transfer at ff with VDD at 1.62 V and
  85 C. N4 rises to 4.1 V while VA reaches only 3.05 V, so G4 climbed from 2.2 to 3.8 V and M4
  ended its transfer with 0.07 V of source-gate voltage (stage bench at that crossing, make
  crossings, schematic). Without MD4 (attempt 2 with the KA inverter of 3b) the capacity at
  ss_cold was 31.8 uA and M4 ended with 1.23 V and 0.42 V left across it.
- A review of the dead-time clamps then ran the enlow deck at ff_hot with EN held high for
  30 us at code 0 and no load. At light load N2 reaches 3.0 V in M2's transfer against KA at
  1.98 V, so MD2 conducted, pulled G2 from 0.74 to 2.52 V and took about 1.2 pC from N2, and M2
  ended its transfer at 0.37 V instead of 2.34 V. At code 8 with 5 uA the first two pumped
  cycles ended M2 at 0.26 and -0.02 V. The stage bench holds VLCD at 5.0 V at full load and
  does not reach that case (Design review, D1).

The dead-time clamps were therefore taken out again, and the circuit is the base line of the
table above. Driving them from a line that swings from VSS to about 2 VDD, on a rail rectified
from the doubler, is what the review proposed. It is not built. The gate_overdrive row's best
figure is attempt 3b's 1.28 V, which the kept circuit does not reach (1.25 V on M3).

Where the overdrive goes, from the stage deck at ss_cold run through ngspice with G3, N2, N3,
G5, N4 and KBN saved, on the base circuit:

=================================================  ======  ======
Term at ss_cold (V)                                M3      Mr
=================================================  ======  ======
Gate kick from KBN (0.90 VDD)                      1.46    1.48
Gate above its downstream node when the kick       -0.90   -0.08
starts
Rise of the downstream node in the transfer        +0.47   0
Left across the device at the end                  +0.34   +0.01
Gate droop in the transfer                         +0.02   0
Gate lifted by KBN at the 10 % point               -0.15   -0.15
Vsg at end of transfer                             1.24    1.26
=================================================  ======  ======

For M2 to M4 the loss is the gate's start level. MS3 stops at 3.49 V, 1.07 V above its control
N2 (2.42 V), while N3 has fallen to 2.62 V, and the rise of K2 lifts G3 by another 0.06 V. The
clamp's control sets that level, so no clamp width can remove it, and the dead-time clamps
remove most of it (G3 0.22 V above N3 after the dead time, G2 and G4 on their nodes).
Mr is different. Its downstream side is the static VLCD, so its gate starts at VLCD and the node
gains nothing in the transfer. A single kick of 1.62 V leaves at most about 1.4 V after the
10 % point even with no loss on the gate, and Ca and Cb of 22 um gave 1.33 V. The row at
ss_cold therefore needs the larger gate swing of the architecture at least for Mr, the doubled
kick, whose start-up stress has still to be shown under 5.5 V. The row stays listed.

Attempts on the EN-low state
============================

The row disabled_junctions asks that no p+ node rise above its n-well with EN low, from the
operating point and through 20 us of clock (the disabled bench). With the wells left floating it
read 0.15 to 0.28 V (design review S3). Each attempt kept W1 tied to VDD through MT1 and TW1, G1
pulled to VDD through MG1 and TX1 with KB held high, and OFF from clkgen. All figures are from
`signoff sim` on the schematic at tt unless a corner is named.

1. Every chain node and VLCD pulled to VSS by a g5v0d10v5 NMOS on OFF (N4 through a cascode with
   its gate at VDD, since N4 peaks near 6 V at ff_hot), floors on W2 to W5 and on X2 to X5.
   Operating point 0.08 uV, but with EN low the clamp-well floors drew 3 uA through MXAk and
   MXBk into the discharged chain (4.36 uA against 1.43 uA), and without them X2 to X5 floated
   at zero bias (0.03 uV, 41 uV in the transient). After EN fell from regulation (enlow) H1 stood
   0.93 V over W1 as MT1 pulled W1 down, and MH5 saw 5.41 V from gate to drain because N4 was
   pulled to VSS while H5 stayed on a 5.4 V well (about 6 V at ff_hot). In a start-up the chain
   nodes fall to -0.78 to -1.33 V (-0.17 to -1.57 V in the first circuit), so an NMOS drain on a
   chain node forward biases its n+/p-substrate junction. Taken out.
2. N1 and VLCD pulled to VSS by NMOS only, floors on W2 to W5: N2 to N4 float up to the floors
   and the worst figure is N2 over W2, 0.36 mV at the operating point. The NMOS on N1 keeps the
   n+ fault of attempt 1.
3. Kept. N1 pulled down by MP1, a PMOS in W1 with its gate on TW1, H1 tied to W1 by MTH1, floors
   on W2 to W5 and on X2 to X5, VLCD to the divider. MT1 1/0.5 with MTH1 1/0.5 left H1 0.154 V
   over W1 after EN fell; MT1 1/2 with MTH1 2/0.5 leave 0.087 V, TW1 over W1 as OFF rises.

====================================  ==========  ==========  ==========
disabled, attempt 3 (mV)              tt          ss_cold     ff_hot
====================================  ==========  ==========  ==========
Operating point                       0.216       1.388       0.0007
20 us transient                       0.239       1.405       0.128
====================================  ==========  ==========  ==========

With MTX1 added to tie X1 (design review E4) and both pumps drawn, the extracted pumps give
20.2 mV at tt and ss_cold and 0.063 mV at ff_hot, N3 over X4 (signoff sim of the disabled bench).
In attempt 3 the worst node is N2, N3 or N4, undriven, settled a few mV over the lowest of its
wells' floors. Driving N2 to
N4 below their wells as well needs a discharge path that puts no n+ on a chain node and leaves
no well or gate high over a discharged node: the hold gates and the wells would have to follow
the chain down together. That is not built, and the row stays listed with attempt 3's figures.

Attempts on the re-enable after VLCD has run down
=================================================

The rows reenable_hv_gate and reenable_mim_voltage hold the highest g5v0d10v5 gate voltage and
the highest MIM voltage from EN falling after regulation to VLCD back at 4.5 V after EN rises
again (the reenable bench: 20 uA, code 8, VLCD emptied by a bench resistor, EN low for 20 us).
With EN low nothing drives N2 to N4, W2 to W5 or H2 to H5, so the first gate kicks after the rise
take G5 down while H4 and H5 still stand near 6 V (design review T1). Every attempt below added
devices to mainpump in xschem/pumps.py and ran the reenable bench through `signoff sim` on the
schematic. None of them is drawn, and the pumps in the project are still those without a
discharge. The common parts:

- A foot NMOS MOFF (4/0.5) on OFF, shared by every discharge path, each path reaching it through
  its own g5v0d10v5 NMOS cascode with its gate on VDD, so that no gate sees more than 4.2 V from
  a node near 6 V. An NMOS on a chain node would forward bias at start-up (attempt 1 in
  Attempts on the EN-low state), so the device on a node or a gate is a PMOS.
- A bias VB for the gates of those PMOS devices: an NMOS from VDD with its gate on VDD and a
  long NMOS to VSS (1/8 in attempt 1, 1/20 after it), with a 0.2 pF MIM from attempt 2 on. A
  PMOS with its gate at VSS would see up to 6 V from a 6 V well, so VB must stay above about
  0.5 V, and a sink stops at VB plus a threshold, so VB must not be much higher.

Figures are from the reenable bench on the schematic: the highest gate voltage from EN falling
to VLCD at 4.5 V after the rise, and the largest p+ over its n-well while EN is low, for the
transfer wells and the clamp wells, as the bench prints them. The bench's junction figure reads
the chain nodes, gates and hold gates only, so the internal nodes of each attempt were read from
the same waveforms as well.

=====  ================================================  ============  ==================  ==============
Try    Change                                            Gate, V       EN low: transfer     clamp, V
                                                         tt / ff_hot   wells, V (tt)       (tt)
=====  ================================================  ============  ==================  ==============
none   the landed EN-low state (schematic)               7.16 (tt)     0.082               0.507
1      PMOS sinks on N2 to N4 (gate VB); each of W2 to   5.10 (tt)     0.298 (H4)          0.485 (G5)
       W5 pulled down through two PMOS in series gated
       by its two chain nodes; H2 to H5 tied to their
       wells by a PMOS gated by the downstream node
1b     attempt 1 and, in auxpump, sinks on G2 to G5 and  5.10 (tt)     0.309 (H4)          0.123 (G4)
       the same two-PMOS followers on X2 to X5
2      attempt 1 with VB raised, sinks on G2 to G5 in    5.02 / 5.01   0.069 (TW1)         0.136 (TX1)
       the transfer wells, followers 1/2, ties 2/0.5
3      sinks on N2, G3 to G5 and H2 to H4, so the hold   5.04 / 5.02   0.772 (N4)          0.137 (G4)
       switches tie W2 to W4 to their nodes; W5 pulled
       down through a PMOS gated by VLCD
4      attempt 3 without the G5 sink; W5 into N4         5.04 / 5.00   0.069 (TW1)         0.432 (G5)
       through a diode-connected PMOS and a PMOS gated
       by VLCD; G5 into N3 by a PMOS gated by VLCD
=====  ================================================  ============  ==================  ==============

- Attempt 1: VB settled at 0.70 V and fell to 0.53 V as the node sinks' gates coupled into it,
  so MDN4 saw 5.42 V from gate to drain in regulation. The ties left H2 to H4 up to 0.30 V over
  their wells, because each well's followers stopped a little lower than the tie did, and G5
  stayed a threshold over N4 through MS5 while X5 followed N4 down through MXA5.
- Attempt 1b: G5 came down, but the followers' inner nodes in X2 to X5 stood up to 0.34 V over
  their wells in regulation and 0.38 V as EN fell. The clamp wells fall with the chain in every
  cycle, and a floating node inside them does not.
- Attempt 2 met every rating at tt, ff_hot and ss_cold (5.00 V at ss_cold, where VB is 0.50 V),
  with the MIMs at 4.09, 4.43 and 3.92 V. But each follower's inner nodes float whenever one of
  its two PMOS is off, and they stood 0.63 to 0.70 V over their well in regulation at all three
  corners. The channel charge that a follower releases as its gate rises with the chain node is
  the likely cause, which was not traced further. That is a new forward-biased junction in
  operation, so the attempt was not kept.
- Attempt 3 has no follower with a switching gate, but the sink on G5 opened MR, so N4 drained
  into the emptying VLCD below N3 (N3 0.22 V over W4), and W5, pulled towards VLCD alone, fell
  0.77 V under N4.
- Attempt 4 keeps MR shut and lets W5 down into N4 only while it stands two thresholds over
  VLCD, so W5 can fall no lower than N4. The transfer wells are now only TW1 over W1 as OFF
  rises (design review E3). G5 still stood up to 0.43 V over X5 as the bench resistor emptied
  VLCD at 1 to 2 V/us, and in the restart at ff_hot N3, MG5's drain, rose 1.10 V over W5,
  since W5 is held at N4's peak and not at N3's.

A variant of attempt 4 with G5 drained into N4 instead, through a 4/0.5 PMOS in W5, was stopped
at tt and ff_hot after 29 CPU minutes without a result, against 12 for attempt 4, and its
figures are not known. Of these, attempt 4 comes nearest: its transfer wells read as before
the change while EN is low. What it still needs is G5 brought below X5 as fast as VLCD can
fall, with no p+ terminal in W5 that rises above N4's peak, and then the drawn pumps and every
bench at each corner. Attempt 4 in mainpump, every PMOS a g5v0d10v5 device and every NMOS
cascode 1/0.5 with its gate on VDD and its source on the foot:

- VB: NMOS 1/0.5 from VDD (gate VDD), NMOS 1/20 to VSS (gate VDD), MIM 10 um to VSS; foot
  MOFF 4/0.5 on OFF.
- Sinks, PMOS 1/0.5 with the gate on VB, each over its own cascode: N2 and H2 in W2, G3 and
  H3 in W3, G4 and H4 in W4.
- W5 into N4 through a diode-connected PMOS 1/0.5 and a PMOS 1/0.5 gated by VLCD, H5 tied to
  W5 by a PMOS 2/0.5 gated by N4, and G5 into N3 through a PMOS 1/0.5 gated by VLCD, all in W5.
