Attempts on the pump's capacity at ss_cold
==========================================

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
