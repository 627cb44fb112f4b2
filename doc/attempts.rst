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
stronger clamp gains 1.2 %, short of the 5 % the row needs. The remaining routes are the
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
