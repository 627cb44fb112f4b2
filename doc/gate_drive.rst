Gate drive of the main pump
===========================

Each transfer device Mk (M1 to M4 and Mr, pfet_g5v0d10v5, 40/0.5 um in four fingers) connects
the node upstream of it to the node downstream of it. Its gate Gk is kicked by a 0.97 pF
cap_mim_m3_1 from KAN (G2, G4) or KBN (G1, G3, G5), and a gate clamp MSk (pfet_g5v0d10v5,
80/0.5 um in sixteen fingers) connects Gk to the downstream node. Each chain node carries seven
30 um CK units (12.7 pF), and each well is held at its downstream node's peak (see Well bias of
the main pump).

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
At ss_cold this leaves G3 0.90 V above N3's low level when the kick starts, which the stage
bench below includes (stage deck at ss_cold run through ngspice with the gates saved). While
the pump idles in skipped cycles the gate floats above both terminals, so the device stays off. A clamp driven from KAN or KBN alone would need its own level-shifted
drive for every stage, because its source sits at the stage's voltage.

Dead-time clamps
----------------

A second clamp on each gate, on from the end of one transfer to the start of the next, would
hold the gate on its node through the dead time and so restore the overdrive of M2 to M4 and
finish M3's transfer at ss_cold. We built it with the gate lines as controls (KA, KAN inverted,
and KA or KB lifted by VDD through a small doubler) and took it out again, because those lines
cannot keep the clamp off through the transfer. N2 reaches 3.0 V in M2's transfer at light load
at ff_hot against 1.98 V on KA, and N4 reaches 4.1 V in M4's transfer at ff with VDD at 1.62 V
against 3.05 V on VA. In both cases the clamp pulled the gate back up to its node. Attempts 2
and 3 in Attempts on the gate overdrive give the figures, and Design review (D1 to D4) the
cases. The row transfer_on_low_supply now holds every device on at the end of its transfer at
the fast and hot crossing at 1.62 V.

Stage bench
-----------

benches/stage.sp drives the main and auxiliary pumps from clkgen itself, with CLK at 5 MHz
through 200 Ohm, EN and PUMP held high through 1 kOhm and VLCD held at 5.0 V, so the pump runs
at full duty into its worst output on the real kick and gate edges. It prints the capacity, the
efficiency at full duty, the source-gate voltage of every device at the end of its transfer, the
voltage left across it then, its largest reverse drive (downstream terminal to gate, while that
terminal is the higher one), its peak source-gate voltage, and the largest forward bias of a p+
node over its n-well, for the main wells and for the gate clamp wells. benches/stage_skip.sp
takes PUMP low after ten cycles and holds it low for twenty-five. benches/stage_startup.sp starts
from the operating point with PUMP held low, into 200 pF and 20 uA, and stops once VLCD passes
4.55 V. The figures below come from the stage and stage_startup runs of `signoff run` in .ci/run
on a clean clone, on the schematic, when the stage decks started with every hold gate on its
well and stage_startup with every node at 0 V. The benches now start where a start-up leaves
the pump (see Well bias of the main pump, Starting state), which moves the junction figures
most and the gate figures little: on the extracted pumps Vsg at the end of transfer is 1.42,
1.22 and 1.62 V and the reverse drive 0.42, 0.40 and 0.52 V at tt, ss_cold and ff_hot.

=====================================  ======  =======  ======  ====================
Figure                                 tt      ss_cold  ff_hot  Target
=====================================  ======  =======  ======  ====================
Capacity at 5.0 V, full duty (uA)      58.4    28.2     81.2    26.1 at ss_cold
Efficiency at full duty (%)            48.9    48.5     44.8
Vsg at end of transfer, M2-M4 (V)      1.38    1.25     1.65    abs(Vt) + 0.5
Vsg at end of transfer, M1 (V)         2.13    1.64     2.52
Vsg at end of transfer, Mr (V)         1.45    1.26     1.58
Left across M3 at end (V)              0.003   0.342    0.004
Reverse drive, worst (V)               0.35    0.32     0.44    at most 0
Peak Vsg, worst (V)                    2.31    1.82     2.74    at most 5.5
Junction forward bias, worst (V)       0.108   0.087    0.129   at most 0
Start-up to 4.5 V, stage (us)          12.9    39.9     9.1
Peak Vsg through start-up (V)          2.83    2.46     3.22    at most 5.5
=====================================  ======  =======  ======  ====================

The figures that miss their targets are these:

- M2 to M4 end their transfers at ss_cold with 1.25 V and Mr with 1.26 V, under the 1.67 V
  target (abs(Vt) of 1.17 V plus 0.5 V). The gates of M2 to M4 start their kicks up to 0.9 V
  above their nodes, because each clamp lets go at its control plus a threshold. Mr's
  downstream side is the static VLCD, so a single VDD kick cannot bring it to 1.67 V at 1.62 V
  with any clamp, and only the larger gate swing of the architecture would. Neither is fixed
  (see Attempts on the gate overdrive).
- The reverse drive peaks at 0.32 to 0.44 V during the rising kick edge, while the clamp drags
  the gate up behind its node. It is described below.
- The junction forward bias is described in Well bias of the main pump.

Reverse drive on the kick edge
------------------------------

The downstream kick makes most of its swing in about 1 ns (K1 from 0 to 1.58 V on the stage
bench at tt), and the clamp must bring the gate and its Ca or Cb up behind the node. KAN and KBN are
held at VDD through that edge (see Clock generator), so the whole of Ca or Cb is charged through the
clamp, and the gate lags by about the clamp's on-resistance times that charge. The lag is the
reverse drive, 0.84 V at tt with 20/0.5 um clamps. We widened the clamps to 80/0.5 um, which
cuts it to 0.35 V at tt (attempt 2 in Attempts on the gate reverse drive). The larger clamp
gates load KB, so the KB inverter is 16/0.15 and 8/0.15 um. The larger drain junctions on the
gates take part of the gate kick, and the capacity at ss_cold falls from 29.9 to 28.1 uA. The
faster gate also returns the charge of Ca and Cb to KAN and KBN in a sharper pulse, so the
hold devices on both lines are 120/0.15 um (see Clock generator). They hold the lines a little
harder against the gates, which costs about 0.02 V of reverse drive.

A wider clamp only shortens the lag. The gate could lead its node only if its charge came from
the kick edge itself, through a capacitor from the downstream kick, and that capacitor would take
from the KAN or KBN kick in the same ratio. The row stays listed.

M3's unfinished transfer
------------------------

At ss_cold M3 ends its transfer with 0.38 V across it, where M1 and Mr end at under 10 mV and
M2 and M4 at about 0.18 V (stage at ss_cold in the CI run). We traced it to the gate clamp. After K3 falls, N3 drops to about
2.55 V and MS3 should pull G3 down with it before K2 rises and turns MS3 off. MS3's control, N2
before its kick, sits only about 1.3 V below G3, so at ss_cold the clamp pulls G3 only from
4.1 V to 3.6 V in the 5 ns dead time (stage waveforms at ss_cold, five CK units). KBN then kicks G3 down from 3.7 V instead of 2.55 V, and
M3 conducts with about 0.1 V less overdrive than M2 and M4, near its threshold, which doubles its
on-resistance. Widening the clamps from 10/0.5 to 20/0.5 cut the voltage left across M3 from
0.50 V to 0.41 V at five CK units (stage at ss_cold), and from 20/0.5 to 80/0.5 from 0.38 V to
0.34 V at seven (stage bench at ss_cold, signoff sim, schematic). The dead-time clamps above
left 2 mV across M3 but were taken out again.

Ca and Cb on the drawn pumps
----------------------------

Ca and Cb were 18 um (0.65 pF) until the pumps were drawn. On the extracted auxpump each clamp's
interleaved fingers coupled its gate to the chain nodes, the gate sat about 70 mV higher through
each transfer and the capacity at ss_cold fell below the 26.1 uA that the load_headroom row
needs. Ca and Cb are now 22 um (0.97 pF, 9.7 % of CK in all), and the clamps are drawn with
less metal along their strips (see Pump layouts). The figures above that name 0.65 pF come from
the schematic before that change.
