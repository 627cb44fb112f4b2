Device and capacitor ratings
============================

The specification asks that every device and capacitor stay within its rating at 1.98 V. The
1.8 V devices are held by the enlow rows thin_oxide_regulating, thin_oxide_regulating_min and
thin_oxide_en_low. This note covers the pfet_g5v0d10v5 devices and the cap_mim_m3_1 capacitors
of auxpump and mainpump, which carry the pumped voltages.

Ratings
-------

The kit installed under $PDK_ROOT holds models, symbols and layouts but no device
documentation, so the figures below come from the kit's published documentation, the SkyWater
SKY130 PDK documentation, chapter Device Details:

- Section "5.0V/10.5V PMOS FET", Spice Model Information, "Operating Voltages where SPICE models
  are valid": V_DS = 0 to -11.0 V, V_GS = 0 to -5.5 V, V_BS = 0 to +5.5 V.
- Section "MiM Capacitor", Spice Model Information, "Operating Voltages where SPICE models are
  valid": abs(V_c0 - V_c1) = 0 to 5.0 V.

Both are the ranges in which the models are valid. The documentation gives no breakdown,
reliability or lifetime voltage for either device, and no gate-to-bulk limit for the PMOS.

=================  ======================================  =========  ==========================
Device             Quantity                                Limit (V)  Basis
=================  ======================================  =========  ==========================
pfet_g5v0d10v5     gate to source, drain or well           5.5        V_GS range
pfet_g5v0d10v5     drain to source                         10.5       device title (5.0V/10.5V)
cap_mim_m3_1       across the capacitor                    5.0        model range
=================  ======================================  =========  ==========================

We hold the gate to its drain and its well to the same 5.5 V as to its source, because each of
them stresses the same thick gate oxide and the documentation names no other figure. For the
drain we keep the 10.5 V of the device title, which is tighter than the 11.0 V model range. The
V_BS range (well up to 5.5 V above the source) is not measured by these rows.

Measurement
-----------

The stage bench (full duty, VLCD held at 5.0 V) and the stage_startup bench (every node from
0 V into 200 pF and 20 uA) end with a loop, kept once in benches/ratings.inc, over every pfet_g5v0d10v5 and
cap_mim_m3_1 instance in auxpump and mainpump, listed by its terminal nodes. For each device it takes the largest
magnitude of gate to source, gate to drain and gate to well, and of drain to source, and for
each capacitor the largest magnitude across it. The benches print the worst of each
(hv_gate_max_v, hv_drain_max_v, mim_max_v) with the device on its own line. The seven CK units
of a node share their plates, so each node's group is measured once.

- stage measures from 4.01 to 6 us, after the start from its initial conditions.
- stage_startup measures the whole run, which stops at VLCD = 4.55 V, so the regulation peaks
  come from stage.
- The enlow bench prints the same three figures for every pfet_g5v0d10v5 and cap_mim_m3_1 of
  the IP (the divider's and comparator's MIMs included) after EN falls from regulation at
  code 0. Its netlist is read for the devices, so no list is kept by hand.

For the stage bench at each corner we checked the loop against the waveforms written out from
the same deck, with every device taken from the netlist. All 35 pfet_g5v0d10v5 and 48
cap_mim_m3_1 instances gave the same three worst values and devices.

Figures
-------

The stage and stage_startup figures come from `signoff run` in .ci/run on a clean clone, with
mainpump and auxpump extracted from their layouts, and the enlow figures from the enlow run at
ff_hot of the same CI run. The worst device follows each figure, by its schematic name (enlow
names extracted devices, which are mapped back here by their terminals).

==============================  ===================  ===================  ===================  =====
Figure (V)                      tt                   ss_cold              ff_hot               Limit
==============================  ===================  ===================  ===================  =====
Gate, stage                     3.76 M1 to well      3.16 M1 to well      4.29 M1 to well      5.5
Gate, stage_startup             3.98 MS4 to source   4.71 MRH5 to drain   4.22 MS4 to source   5.5
Drain, stage                    3.29 MXA4            2.78 MXA4            3.60 M4              10.5
Drain, stage_startup            3.98 M4              4.70 MRH4            4.22 M4              10.5
MIM, stage                      4.65 CP4             4.46 CP4             4.67 CP4             5.0
MIM, stage_startup              4.21 CP4             4.95 CP4             4.24 CW2             5.0
Gate, enlow after EN falls                                                2.31 MS1 to well     5.5
Drain, enlow after EN falls                                               2.37 MH5             10.5
MIM, enlow after EN falls                                                 **5.33** CP5         5.0
==============================  ===================  ===================  ===================  =====

No row holds the enlow lines. The worst gate stress in regulation is M1's gate against its held
well W1, and in start-up the gate clamp MS4, whose gate is N3 and whose source is N4 while N4
runs ahead of N3, or at ss_cold the restore device MRH5. The worst capacitor is now the restore
capacitor CP4 or CP5, whose bottom plate sits on PAN or PBN. While the pump runs every cycle the
restore node sits a line swing below its well, but in a long skip no hold pulse comes, the
restore node drifts up to its well through MRP and the line idles low, so CP carries the whole
well voltage. In the enlow run at ff_hot with no load that is 5.55 V before EN falls and 5.33 V
after it, against 5.0 V. This is listed in signoff/pending as restore_capacitor_rating (design
review L6). The schematic gave 4.74 V on CP5 after EN falls in the same bench.

Well reservoirs
---------------

The reservoirs CW1 to CW5 first ran from each held well to VSS. A held well sits at its
downstream node's peak, so CW3, CW4 and CW5 reached 5.28, 6.03 and 6.02 V in the stage run at
ff_hot (5.85 V at tt and 5.49 V at ss_cold on CW4), and stayed above 5.0 V after EN fell (5.62 V
on CW5 in enlow at ff_hot). A reservoir needs only a quiet node, so those three now go to VDD,
which takes 1.62 to 1.98 V off each of them. VLCD would take more, but it falls away from the
wells while EN is low and would pull them down under their nodes. CW1 and CW2 stay on VSS.
