Gate drive of the main pump
===========================

Each transfer device Mk (M1 to M4 and Mr, pfet_g5v0d10v5, 40/0.5 um in four fingers) connects
the node upstream of it to the node downstream of it. Its gate Gk is kicked by a 0.65 pF
cap_mim_m3_1 from KAN (G2, G4) or KBN (G1, G3, G5), and a gate clamp MSk (pfet_g5v0d10v5,
10/0.5 um) connects Gk to the downstream node.

We chose the bootstrapped gate. The clamp is on while the device blocks and stays on while the
downstream node falls at the end of its kick, so the gate rides down with it. Only then does the
falling KAN or KBN edge pull the gate a further 0.94 VDD down, and the device conducts with a
source-gate voltage of about 0.94 VDD plus the step that the node gains in the transfer.

Clamp control
-------------

The clamp of M2, M3, M4 and Mr is controlled by the node upstream of its device. That node is
low by at least one kick while the device blocks, so the clamp is on, and it is kicked high just
before the gate is released, which turns the clamp off. The clamp of M1 cannot use its upstream
side, which is the static supply, so it is driven by KB, the complement of KBN, made by a
minimum inverter inside auxpump.

The architecture asked for the clamp to be controlled from the auxiliary lines alone, because
neighbouring chain nodes idle within a threshold of each other when VLCD is regulated at
1.62 V. With the node control, the clamp releases while the downstream node falls, at the
upstream node plus one threshold, instead of holding the gate at the node all the way down.
At ss_cold this leaves the gate about 0.33 V above the node's low level, which the stage bench
below includes. While the pump idles in skipped cycles the gate floats above both terminals, so
the device stays off. A clamp driven from KAN or KBN alone would need its own level-shifted
drive for every stage, because its source sits at the stage's voltage.

Stage bench
-----------

benches/stage.sp drives the main and auxiliary pumps with ideal four-phase kicks through 20 Ohm
(100 Ohm for KAN and KBN), 5 ns kick edges and 2 ns gate edges, and holds VLCD at 5.0 V, so the
pump runs at full duty into its worst output. It prints the capacity, the efficiency at full
duty, the source-gate voltage of every device at the end of its transfer, its largest reverse
drive (downstream terminal to gate, while that terminal is the higher one), its peak source-gate
voltage, and the largest forward bias of a p+ terminal over its n-well. The figures below are
from `make stage` on the schematic (stage bench at tt, ss_cold and ff_hot).

=====================================  ======  =======  ======  ====================
Figure                                 tt      ss_cold  ff_hot  Target
=====================================  ======  =======  ======  ====================
Capacity at 5.0 V, full duty (uA)      42.0    27.1     58.2    26.1 at ss_cold
Efficiency at full duty (%)            56.7    62.6     51.7    bound 55.6/61.7/50.5
Vsg at end of transfer, M2-M4 (V)      1.53    1.26     1.84    abs(Vt) + 0.5
Vsg at end of transfer, M1 (V)         2.31    1.82     2.74
Vsg at end of transfer, Mr (V)         1.65    1.48     1.83
Reverse drive, worst (V)               0.24    0.23     0.28    at most 0
Peak Vsg, worst (V)                    2.33    1.94     2.76    at most 5.5
Junction forward bias, worst (V)       0.58    0.43     0.55    at most 0
=====================================  ======  =======  ======  ====================

The efficiency exceeds the ideal bound VLCD / 5 VDD slightly because the bench's kick sources
are separate from VDD and their edges return some charge. The figures that miss their targets
are these:

- The end-of-transfer Vsg of M2 to M4 at ss_cold is 1.26 V, under the 1.67 V target
  (abs(Vt) of 1.17 V plus 0.5 V). A single VDD kick cannot reach 1.67 V at 1.62 V. The
  capacity at ss_cold is still 92 % of the ideal-switch figure of 29.4 uA, so the transfer is
  nearly complete within the phase. The doubled kick would meet the target at the cost of a
  doubler, level shifters and 2 VDD drivers.
- The reverse drive peaks at 0.2 to 0.3 V during the rising kick edge, while the clamp drags the
  gate up. It stays below the threshold at every corner, so no charge flows back.
- Each p+/n-well junction is forward biased by up to 0.58 V for a few ns on the kick edges,
  because the cross-coupled well switches act only once the terminals differ by a threshold.
  This is listed as unmet in signoff/pending.

The capacity and the overdrive fell (from 28.0 uA and 1.40 V at ss_cold) in the change that
added a well-to-substrate junction to every pump n-well and moved each clamp well off its chain
node (see Design failures). Moving the clamp wells to the higher of VDD and the node, which
removes the clamp's body effect, gave the same figures (see Attempts on the pump's capacity at
ss_cold), so the body effect is not the cause. Without the well-to-substrate junctions the capacity is
28.2 uA: the switched wells' capacitance to the substrate takes charge from the chain every
cycle.
