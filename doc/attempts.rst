Attempts on the well bias
=========================

The stage_junctions row asks that no p+ node of a transfer device's well rise above the well,
and the specification asks the same through start-up, skips and EN falling. Every attempt below
changed xschem/pumps.py and xschem/clkgen.py and ran the stage bench (clkgen, auxpump and
mainpump at full duty, VLCD held at 5.0 V) through `signoff sim` on the schematic. The figure is
junction_max_v, the highest p+ node in W1 to W5 over its well, with its worst device. Attempts 1
and 2 and steps 3a to 3e had five CK units; the last line is the circuit as it stands, with seven.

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
3      P high only inside the pulse (nor2 of WAN and OPENA), seven  0.098 tt (M3)     29.1 uA
       CK units                                                     0.081 ss_cold     ss_cold
                                                                    0.114 ff_hot
=====  ===========================================================  ================  =========

- Attempt 1: the followers pulled each well down to its upstream node every time the downstream
  node fell, and the restore pair left H below a well that had just risen, so the hold switch
  stayed half on. See Design failures.
- Attempt 2: whenever the source follower lowered a well, its floating H and P nodes stayed at
  the old level, up to 1 V above the well.
- Attempt 3 holds every well at its downstream node's peak. In regulation it cuts the forward
  bias to about 0.1 V, which is the well's lag on the kick edge and its droop under the floating
  P node. It has no start-up mode: from 0 V every well is forward biased by about 1.1 V for many
  cycles (stage_startup, 1.69 V at tt, 1.55 V at ss_cold, 1.84 V at ff_hot, worst at M1). The review of this scheme (Design review, V1 to V7)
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
