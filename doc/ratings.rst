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
nfet_g5v0d10v5     gate to source, drain or body           5.5        as the PMOS
nfet_g5v0d10v5     drain to source                         10.5       device name (g5v0d10v5)
cap_mim_m3_1       across the capacitor                    5.0        model range
=================  ======================================  =========  ==========================

We hold the gate to its drain and its well to the same 5.5 V as to its source, because each of
them stresses the same thick gate oxide and the documentation names no other figure. For the
drain we keep the 10.5 V of the device title, which is tighter than the 11.0 V model range. The
V_BS range (well up to 5.5 V above the source) is not measured by these rows. The EN-low
devices add nfet_g5v0d10v5 (MNT1, MNTX1 and the well floors), which we hold to the PMOS's figures;
the documentation's section on that device was not read. The benches list every g5v0d10v5
device of both pumps, NMOS included, in benches/ratings.inc and in enlow's netlist reader.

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
- The reenable bench reads the netlist in the same way. It regulates at 20 uA and code 8 from
  the held-code start, drops EN at 4 us and keeps the load on. From 1 us after EN falls until
  0.5 us before it rises, a 10 kOhm bench resistor also empties VLCD, which stands in for an
  off time of milliseconds: VLCD is under 0.1 mV when EN rises again, 20 us after it fell. The
  run stops when VLCD is back at 4.55 V. It prints the three figures from EN falling to the
  end (rows reenable_hv_gate, reenable_hv_drain and reenable_mim_voltage) and again for the
  time EN is low, each with the worst device's nets. CI runs it at ff_hot, which gives the worst
  figures. A run takes 17 to 20 minutes of CPU at tt and ff_hot and about an hour at ss_cold,
  where the restart takes 48 us to reach 4.5 V, and CI's time limit holds only one of them
  beside the start-up run, so tt and ss_cold run as `make reenable`.

For the stage bench at each corner of the earlier circuit, with its restore pairs, we checked
the loop against the waveforms written out from the same deck, with every device taken from the
netlist. All 35 pfet_g5v0d10v5 and 48 cap_mim_m3_1 instances gave the same three worst values
and devices. That check was not repeated on the present circuit, which has 30 and 43.

Figures
-------

The stage, stage_startup and stage_skip figures come from `signoff sim` of each bench with
mainpump and auxpump extracted from their layouts, and the enlow figures from the enlow run at
ff_hot of the same kind. The stage decks start every hold gate on its well, where a start-up
leaves it (see Well bias of the main pump, Starting state), and stage_startup starts from the
disabled operating point. The worst device follows each figure, by its schematic name (enlow
names extracted devices, which are mapped back here by their terminals).

==============================  ===================  ===================  ===================  =====
Figure (V)                      tt                   ss_cold              ff_hot               Limit
==============================  ===================  ===================  ===================  =====
Gate, stage                     4.00 MFX4 to source  3.92 MFX5 to source  4.34 M1 to well      5.5
Gate, stage_startup             4.28 MS4 to source   3.67 MXA4 to source  4.66 MRH4 to drain   5.5
Drain, stage                    4.00 MFX4            3.92 MFX5            4.00 MFX4            10.5
Drain, stage_startup            4.28 M4              3.67 MXB4            4.61 M4              10.5
MIM, stage                      4.18 CK4             3.98 CK4             4.42 CW2             5.0
MIM, stage_startup              4.01 CW2             3.69 CW2             4.25 CW2             5.0
MIM, stage_skip (5.9 us skip)                                             4.41 CW2             5.0
Gate, enlow after EN falls                                                3.65 MF5 to source   5.5
MIM, enlow after EN falls                                                 4.37 CW2             5.0
Gate, reenable                  **6.97** MRH4 to     **6.12** MRH4 to     **7.38** MRH4 to     5.5
                                drain                drain                drain
Drain, reenable                 6.66 MH4             5.79 MH4             6.99 MH4             10.5
MIM, reenable                   **5.000** CH4        4.80 CH4             **5.04** CH4         5.0
Gate, reenable while EN is low  3.98 MF5 to source   4.01 Mr to drain     4.29 M1 to well      5.5
MIM, reenable while EN is low   4.12 CW2             3.89 CW2             4.50 CW2             5.0
==============================  ===================  ===================  ===================  =====

The row skip_mim_voltage holds the stage_skip line at ff_hot; no row holds the enlow lines.
Every device and capacitor is within its rating in every run but the reenable bench's restart.
With EN low only W1, X1, G1 and N1 are driven, so N2 to N4, the held wells W2 to W5 and the
hold gates H2 to H5 keep the charge of the last pumped cycle while VLCD empties. When EN rises
again, W4 and H4 stand at 5.77, 5.37 and 6.00 V (tt, ss_cold, ff_hot) and N4 at 3.2 to 3.5 V,
and the first gate kicks take G5 down towards the empty output. MRH4 then carries up to 7.38 V
from G5 to H4, MH4 up to 6.99 V from H4 to N4, and CH4 5.04 V. The rows reenable_hv_gate and
reenable_mim_voltage stand unmet in signoff/pending, and an EN-low state that brings the chain,
its wells and hold gates down in order is not built. The well floors of the
EN-low state (MFk, MFXk) now set the full-duty figures at tt and ss_cold: a floor's gate and
drain sit on VDD and its source on a held well, up to 4.00 V away at tt. Before the EN-low
devices the same runs gave 3.79, 3.18 and 4.34 V on the gate and 4.60, 4.15 and 4.93 V at
start-up, from the old disabled state. The hold switches' restore
pairs set the worst figures before: a start-up left each hold gate at its EN-low level while
its well rose, and the latched pair put 6.24 to 6.52 V on MRH5's gate over its drain and
5.37 to 5.57 V on the restore capacitor CP5, and in a long skip at ff_hot CP4 and CP5 carried
5.55 V (design review L6, S4 and S6). The pair and its capacitors are gone, and each hold gate
is restored onto its well in every pumped cycle, so no node inside a well rests a whole well
voltage away from a line.

Well reservoirs
---------------

The reservoirs CW1 to CW5 first ran from each held well to VSS. A held well sits at its
downstream node's peak, so CW3, CW4 and CW5 reached 5.28, 6.03 and 6.02 V in the stage run at
ff_hot (5.85 V at tt and 5.49 V at ss_cold on CW4), and stayed above 5.0 V after EN fell (5.62 V
on CW5 in enlow at ff_hot). A reservoir needs only a quiet node, so those three now go to VDD,
which takes 1.62 to 1.98 V off each of them. VLCD would take more, but it falls away from the
wells while EN is low and would pull them down under their nodes. CW1 and CW2 stay on VSS.
