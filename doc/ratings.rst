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

The stage bench (full duty, VLCD held at 5.0 V) and the stage_startup bench (from the disabled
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
ff_hot of the same CI run. Every bench starts in the state that a start-up from EN low reaches
(see Well bias of the main pump, Starting state), and stage_startup starts from the disabled
operating point. The worst device follows each figure, by its schematic name (enlow names
extracted devices, which are mapped back here by their terminals).

==============================  ===================  ===================  ===================  =====
Figure (V)                      tt                   ss_cold              ff_hot               Limit
==============================  ===================  ===================  ===================  =====
Gate, stage                     5.40 MH5 to drain    5.23 MRH5 to drain   5.49 MH5 to drain    5.5
Gate, stage_startup             **6.52** MRH5 drain  **6.24** MRH5 drain  **6.37** MH5 drain   5.5
Drain, stage                    5.39 MRH5            5.22 MRH5            5.45 MRH5            10.5
Drain, stage_startup            6.51 MRH5            6.24 MRH5            6.33 MRH5            10.5
MIM, stage                      **5.49** CP5         **5.37** CP5         **5.57** CP5         5.0
MIM, stage_startup              **5.10** CP4         **5.02** CP4         **5.16** CP5         5.0
Gate, enlow after EN falls                                                3.76 MRP5 to drain   5.5
Drain, enlow after EN falls                                               3.76 MRH5            10.5
MIM, enlow after EN falls                                                 4.13 CP5             5.0
==============================  ===================  ===================  ===================  =====

No row holds the enlow lines. Every worst case is now in the well hold circuit of W4 or W5. A
start-up leaves each hold gate Hk at its EN-low level (about 0.4 to 0.5 V for H5) while its well
rises to about 5.4 V, and the restore pair latches with Pk on the well. The hold switch MH5 then
has N4's peak on its drain against H5 on its gate, MRH5 has P5 on its gate against H5 on its
drain, and the restore capacitor CP5, with P5 on the well and PBN low between pulses, carries
the whole well voltage. The rows hv_gate at ff_hot (5.49 V) and hv_drain pass with little
margin, and startup_hv_gate, mim_voltage and startup_mim_voltage stand unmet in signoff/pending
(design review S4 and S6).

From the hand-set state with every hold gate on its well, which no start-up reaches, the same
benches gave at most 4.71 V of gate stress (MRH5 at ss_cold in start-up from every node at
0 V), and the capacitors stayed within 5.0 V while the pump ran every cycle. In a long skip the
restore node drifted up to its well through MRP and the line idled low, so CP5 carried 5.55 V
at ff_hot before EN fell and 5.33 V after it (design review L6).

Well reservoirs
---------------

The reservoirs CW1 to CW5 first ran from each held well to VSS. A held well sits at its
downstream node's peak, so CW3, CW4 and CW5 reached 5.28, 6.03 and 6.02 V in the stage run at
ff_hot (5.85 V at tt and 5.49 V at ss_cold on CW4), and stayed above 5.0 V after EN fell (5.62 V
on CW5 in enlow at ff_hot). A reservoir needs only a quiet node, so those three now go to VDD,
which takes 1.62 to 1.98 V off each of them. VLCD would take more, but it falls away from the
wells while EN is low and would pull them down under their nodes. CW1 and CW2 stay on VSS.
