Pump layouts
============

mainpump and auxpump are drawn by two short Magic Tcl scripts, layout/mainpump.tcl and
layout/auxpump.tcl. Each places the kit's own devices with `magic::gencell` and draws the
wiring as rectangles at fixed coordinates. `make layout` runs both in Magic's batch mode and
writes build/layout/mainpump.gds and build/layout/auxpump.gds; no GDS or extraction output is
committed. The other blocks are not drawn.

Each pump has a configuration of kind analog, signoff/mainpump.toml and signoff/auxpump.toml.
It runs DRC (the kit's KLayout deck and Magic's full rules), LVS against the schematic netlist
that xschem writes from xschem/pumps.py, extraction, and one row on the block alone from a short
bench of the extracted block. Both pumps also have their layout key in
signoff/hueboostpump.toml, so every bench of the whole circuit and of the pump stage simulates
their extracted netlists. Extraction is capacitance only (parasitics "c"): wire resistance is
not extracted.

Main pump
---------

.. image:: plots/mainpump_layout.png

The four kick capacitors stand as four columns of seven 30 x 30 um cap_mim_m3_1 units, one
column a chain node, on a 34 um pitch and with no dummy ring. The generator joins the top plates
of a column on met4 but leaves the met3 bottom plates apart, so the script fills each column's
met3 into one slab. That slab is the kick line Kk and leaves at the top edge, the side meant
for clkgen's kick drivers, which are not drawn yet. A 6 um met4 spine over the top plates is the chain node Nk. It leaves at the top
edge too and runs down to a 4 um met4 strap under the columns.

The transfer devices M1 to MR sit in a row along the bottom edge, each under the gap between
the columns of its two nodes, so both nodes come straight down onto it. Two 4 um met2 bands
strap the source and drain fingers. Beside each transfer device sit its well hold switch MHk and
its restore device MRHk, each PMOS in its own n-well with its own guard ring tied to Wk. The
well capacitors CWk and CHk sit below the devices, over met2 buses for VSS, VDD, WAN and WBN.
Each MRHk gate reaches the next transfer gate line on a met3 run at y = 20 um, under the device
row, and MRH4 and MRH5 share one run on G5.

The EN-low devices of W1 (MP1, MT1, MTH1 and MRT1, each PMOS in its own n-well and guard ring on
W1) sit left of M1 between the two p-tap strips, and MNT1 below the lower strip. TW1 is one met1
run of about 20 um between the two device rows. The well floors MF2 to MF5 sit right of each
CWk, below the lower strip, and reach the CWk plate risers on met4. OFF is a fifth met2 bus at
y = 11.6 um beside VSS, VDD, WAN and WBN.

A p-tap ring on VSS runs around the block, and two p-tap strips run along the device row, at
y = 22.1 and 37.9 um, 1.2 to 1.6 um from the transfer wells, to collect the current that a
forward-biased p+/n-well junction injects into the substrate through the vertical PNP. The
upper strip is met1 from ring to ring; the lower one runs on local interconnect under the gate
lines and drops to the VSS bus between stages.

Auxiliary pump
--------------

.. image:: plots/auxpump_layout.png

The five stages stand as five columns on a 25 um pitch, with the KB gate (a NAND of KBN and ON)
to the left of stage 1. KAN and KBN run as two 2 um met3 lines along the bottom edge. Each column holds, from
the bottom up, its 22 x 22 um coupling capacitor, the VSS p-tap row, its gate clamp MSk and the
clamp-well pair MXAk and MXBk. The Cb plates sit on KBN directly in met3. The Ca plates would
have to cross KBN, so they reach KAN through a met4 strap from the generator's own bottom-plate
contact. Each gate Gk leaves its top plate on met4 and stays on met4 up to its port at the top
edge. The chain nodes N1 to N4 and VLCD run on 1 um met3 trunks between the columns, each
feeding the clamp and well pair on both sides of it.

Every PMOS sits in its own n-well with its own guard ring: MSk, MXAk, MXBk, MG1, MTX1 and MRTX1
tie their ring to Xk, and MIP and MIPE to VDD. MIN's guard ring, the p-tap row and six vertical p-tap strips
between and beside the clamps, which rise from the row to y = 38.5 um, are on VSS. No n+
diffusion sits on a gate node.

The EN-low devices of X1 (MNTX1, MRTX1, MG1 and MTX1) stand in a row above the first well pair, at
y = 51.5 um, because two more high-voltage n-wells do not fit beside the first clamp. This row
makes the block 5 um taller. TX1 runs about 9 um on met2. The clamp-well floors MFX2 to MFX5 sit
left of each column's Xk tie and take VDD from a met2 rail at y = 48.5 um. ON and OFF enter at
the left edge.

The clamp takes the gate node on its eight inner drain strips and the chain node on the nine
outer source strips. Interleaved strips couple the gate to the chain node, which costs gate
swing (see Design failures, Gate swing lost to the drawn gate clamps). The clamp is therefore
drawn with met1 over only one fifth of each strip (the generator's viadrn and viasrc
offsets), at the end where its met2 bus crosses, and both buses are cut back to 0.6 um at the
strip ends. That took the coupling from G2 to N2 from 11.9 to 4.0 fF and to N1 from 4.4 to
3.4 fF (Magic extractions of drawn variants). About 3.2 fF of what is left comes from the
local interconnect along the strips and stays with the device. The current now runs up to
4 um along that local interconnect, an estimated 20 Ohm in series with the clamp, which no
simulation sees because resistance is not extracted.

Extraction
----------

Magic's extraction of the drawn blocks (`signoff extract`, parasitics "c") gives these totals.
Capacitance between the two plates of a MIM is extracted on top of the device: 79 fF a 30 um
unit, which adds 4.5 % to CK.

=========================  ===========  ==================  =====================================
Net                        Total, fF    To substrate, fF    Main part
=========================  ===========  ==================  =====================================
N1 to N4                   609 to 613   8.8 to 14.4         plate-to-plate term to its own Kk
K1 to K4                   689 to 690   99 to 112           bottom plates
W1, W2                     54           40                  CW1 and CW2 bottom plates on VSS
W3 to W5                   54           19                  n-wells
G1 to G5 in mainpump       13           4.2 to 5.3          gate lines to the bottom edge
G1 to G5 in auxpump        56           2.3 to 3.0          plate edge to its own KAN or KBN
KAN, KBN                   134, 195     28, 41              bottom plates, lines
X1 to X5                   46           26                  clamp n-wells
=========================  ===========  ==================  =====================================

The schematic had carried estimates of 0.25 pF on each kick line and 0.05 pF on each chain
node, and 260 um2 and 200 um2 well diodes; the drawn pumps carry less. Neither pump is matched
with dummies: the pump capacitors need no ratio matching.

Rows on the blocks alone
------------------------

Each analog configuration holds one row on its block, from a deck that drives the extracted
block with ideal sources at every corner.

- kick_coupling (benches/kick_coupling.sp) steps each kick line by VDD in turn, with every
  transfer device held off by a gate at its higher terminal and every well above its node's
  kicked peak, and prints the share of the step that reaches the chain node. The row asks for
  at least 0.97, so that the capacitance the layout adds to a chain node stays under 3 % of CK.
- gate_coupling (benches/gate_coupling.sp) drives KBN and then KAN with a 1 MHz small signal,
  with every clamp off and every chain node at 2.0 V, and prints the share that reaches each
  gate. The row asks for at least 0.90 of the line's swing on the gate from the block's own
  capacitance, before the transfer device's gate loads it.

=====================  =====  ===============  ===============  ===============
Row                    Limit  tt               ss_cold          ff_hot
=====================  =====  ===============  ===============  ===============
kick_coupling          0.97   0.9948 (0.9977)  0.9941 (0.9974)  0.9954 (0.9980)
gate_coupling          0.90   0.9503 (0.9595)  0.9474 (0.9561)  0.9537 (0.9642)
=====================  =====  ===============  ===============  ===============

The figures come from `signoff run` on each block's configuration in .ci/run, from the
extracted block, with the schematic's in parentheses (`signoff sim --schematic`, 22 um Ca and
Cb). The 18 um capacitors gave 0.915 at ss_cold on the first drawn auxpump. G1 is now the worst
gate at every corner, because MG1's drain and its via stack add to it; before the EN-low devices
the extracted figures were 0.9530, 0.9499 and 0.9553.

The planted fault tests/faults/ck3_spine_short.patch draws CK3's top-plate spine 10 um short of
the chain strap. signoff/mainpump.toml applies it to a copy of the project, rebuilds the layout
and expects LVS to fail, which it does: N3 loses M3 and M4 and an unnamed net holds them.

What is not checked
-------------------

- Antenna rules, density and electromigration are not run. The kick lines and chain nodes are
  drawn a few um wide for their 25 mA edges, but no current density was computed.
- Wire resistance is not extracted.
- Magic extracts no n-well to substrate diode, only the n-well's capacitance. The schematic
  dropped its estimated well diodes with its estimated wire loads when the layouts were drawn,
  so no simulation now shows current through a well-to-substrate junction. The benches still
  print every well's lowest voltage against VSS (well_substrate_peak_v).

Effect on the whole circuit
---------------------------

The drawn pumps were first simulated with 18 um Ca and Cb. The capacity at ss_cold fell below
the 26.1 uA that the load_headroom row needs, because the gate clamps' interleaved fingers
couple each gate to its chain nodes (see Design failures). With 22 um Ca and Cb and the leaner
clamp layout the stage bench gives 29.1 uA at ss_cold (11.6 % above 26.1 uA), and the whole
circuit pumps 67.8 % of cycles there at 20 uA. The larger gate kick costs ripple at ff_hot,
97.5 mV against the 100 mV row, and raises the gate lines' overshoot to 2.15 V (row
thin_oxide_regulating, listed). The main pump's extracted capacitance raises the transfer-well
forward bias at full duty from about 0.1 to 0.15 to 0.23 V (Design review, L3). Every figure
here comes from the signoff run of signoff/hueboostpump.toml with both pumps extracted, from the
hand-set state with every hold gate on its well, which was what the benches used when the
pumps were drawn. With the latched restore pairs, in the state a start-up then reached, the same
runs gave 31.5 uA, 65.5 % of cycles and 148.2 mV. With the driven restore, which a start-up
reaches from the disabled state, they give 28.4 uA, 71.2 % and 97.2 mV and 0.14 to 0.15 V of
forward bias at full duty (signoff run in .ci/run on a clean clone; see Well bias of the main
pump, Starting state).

Areas
-----

========  ==========  ===========  =========================================
Block     Area, um2   Size, um     Note
========  ==========  ===========  =========================================
mainpump  48,060      180 x 267    28 CK units of 30 um, 15 small MIMs, 24 PMOS, 5 NMOS
auxpump   7,398       137 x 54     five 22 um MIMs, 17 PMOS, 5 NMOS, the KB gate
========  ==========  ===========  =========================================

The areas are the bounding boxes that signoff's LVS reports (mainpump.area_um2 and
auxpump.area_um2). The plan estimated about 26,000 um2 for five CK units a node with no dummy
ring and about 55,000 um2 for the whole IP. Seven units a node take the CK columns to about
36,000 um2, and the two pumps together take 55,458 um2.
